* Ilbend deck: capacitance of ${device} to its body at several lengths.
* Both terminals are driven together by 1 V AC at ${freq} Hz: C = Im(I) / (2 pi f).
* Model library: ${library}
.include "models.spice"
.temp ${temp_c}
${instances}
.control
set num_threads=1
ac lin 1 ${freq} ${freq}
${results}
.endc
.end
