* Ilbend deck: -3 dB bandwidth of a resistor driven at one end by an ideal source, far end open
* (plus ${cload_f} F of load). DUT: ${dut_note}
* -3 dB is the half-power point |H| = 1/sqrt(2), -3.0103 dB (vdb = -3 would read 0.24 % low on one pole)
* Model library: ${library}
.include "models.spice"
.include "dut.spice"
.temp ${temp_c}
Vin near 0 dc 0 ac 1
Xdut near far 0 ilbend_line
Cload far 0 ${cload_f}
.control
set num_threads=1
ac dec 400 ${fstart} ${fstop}
meas ac f3db when vm(far)=0.7071067812
echo "RESULT f3db_hz $$&f3db"
.endc
.end
