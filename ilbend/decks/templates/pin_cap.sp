* Ilbend deck: input capacitance of pin ${pin} of ${dut_name}: charge drawn from an ideal ramp
* source of ${slew_ns} ns (20-80 %) divided by VDD, rising and falling; output loaded by ${load_pf} pF.
* Model library: ${library}; corner ${corner}, ${temp_c} C, VDD ${vdd} V
.include "models.spice"
.include "dut.spice"
.option scale=1e-6
.temp ${temp_c}
Vvdd vdd 0 ${vdd}
${static_sources}
Vin in 0 pulse(0 ${vdd} ${t0} ${ramp} ${ramp} ${width} 100e-6)
Xdut ${dut_ports} ${dut_name}
Cload out 0 ${load_f}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tstep}
meas tran q_rise integ i(vin) from=${t0} to=${t_rise_end}
meas tran q_fall integ i(vin) from=${t_fall_start} to=${t_fall_end}
let c_rise = -q_rise/${vdd}
let c_fall = q_fall/${vdd}
echo "RESULT c_rise_f $$&c_rise"
echo "RESULT c_fall_f $$&c_fall"
.endc
.end
