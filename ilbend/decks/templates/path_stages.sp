* Ilbend deck: stage delays of ${dut_name} along ${related_pin} -> ${pin} at the point
* input transition ${slew_ns} ns, load ${load_pf} pF: input -> each internal node -> output, both edges.
* Delay 50 % -> 50 % of ${vdd} V; transition 20 % -> 80 %.
* Model library: ${library}; corner ${corner}, ${temp_c} C, VDD ${vdd} V
.include "models.spice"
.include "dut.spice"
.option scale=1e-6
.temp ${temp_c}
Vvdd vdd 0 ${vdd}
Vin in 0 pulse(0 ${vdd} ${t0} ${ramp} ${ramp} ${width} 100e-6)
Xdut ${dut_ports} ${dut_name}
Cload out 0 ${load_f}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tstep}
${measures}
.endc
.end
