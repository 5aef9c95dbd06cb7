* Ilbend deck: DC resistance of ${device} at several lengths, R = V / I at ${vtest} V across it.
* Model library: ${library}
.include "models.spice"
.temp ${temp_c}
${instances}
.control
set num_threads=1
op
${results}
.endc
.end
