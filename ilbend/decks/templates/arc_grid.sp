* Ilbend deck: ${arc_note}
* Delay 50 % -> 50 % of ${vdd} V; transition 20 % -> 80 %; input ramp linear, 20-80 % time = index slew.
* Model library: ${library}; corner ${corner}, ${temp_c} C, VDD ${vdd} V
.include "models.spice"
.include "dut.spice"
.option scale=1e-6
.temp ${temp_c}
Vvdd vdd 0 ${vdd}
${static_sources}
Vin in 0 pulse(${v_from} ${v_to} ${t0} 1e-11 1e-11 1e-9 100e-9)
Xdut ${dut_ports} ${dut_name}
Cload out 0 1e-15
.control
set num_threads=1
${points}
.endc
.end
