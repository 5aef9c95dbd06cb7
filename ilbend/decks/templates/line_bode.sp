* Ilbend deck: far-end magnitude (dB) of a resistor line driven at one end by an ideal 1 V AC source,
* far end loaded by ${cload_f} F, sampled at ${count} frequencies (Hz): ${freq_list}
* DUT: ${dut_note}
* Model library: ${library}
.include "models.spice"
.include "dut.spice"
.temp ${temp_c}
Vin near 0 dc 0 ac 1
Xdut near far 0 ilbend_line
Cload far 0 ${cload_f}
.control
set num_threads=1
ac dec 200 ${fstart} ${fstop}
${measures}
echo "RESULT mag_db ${values}"
.endc
.end
