* Ilbend check deck: input capacitance of ${dut_name} by small-signal AC, one DUT instance per input pin
* (the other inputs at their sensitising values, outputs loaded by ${load_pf} pF). Each pin is biased
* at ${count} DC points of its own between 0 and ${vdd} V; at each, the outputs' DC levels (op) and
* C = Im(I) / (2 pi f) with 1 V AC at ${freq} Hz. RESULT o<k> = [bias V, output level V] of each pin,
* RESULT b<k> = [bias V, C (F)] of each pin, in the order ${pins}.
* Model library: ${library}; corner ${corner}, ${temp_c} C, VDD ${vdd} V
.include "models.spice"
.include "dut.spice"
.option scale=1e-6
.temp ${temp_c}
Vvdd vdd 0 ${vdd}
${instances}
.control
set num_threads=1
${points}
.endc
.end
