* Ilbend deck: 50 % delay of a resistor line for an ideal 1 V step at its near end,
* far end loaded by ${cload_f} F. DUT: ${dut_note}
* Model library: ${library}
.include "models.spice"
.include "dut.spice"
.temp ${temp_c}
Vin near 0 pwl(0 0 ${t0} 0 ${t1} 1)
Xdut near far 0 ilbend_line
Cload far 0 ${cload_f}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tstep}
meas tran t50 trig v(near) val=0.5 rise=1 targ v(far) val=0.5 rise=1
echo "RESULT t50_s $$&t50"
.endc
.end
