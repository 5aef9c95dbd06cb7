* point ${key}: input transition ${slew_ns} ns, load ${load_pf} pF
alter @vin[pulse] = [ ${v_from} ${v_to} ${t0} ${ramp} ${ramp} ${width} 100e-6 ]
alter cload = ${load_f}
tran ${tstep} ${tstop} 0 ${tstep}
meas tran d_first trig v(in) val=${vhalf} ${in_first}=1 targ v(out) val=${vhalf} ${out_first}=1
meas tran d_second trig v(in) val=${vhalf} ${in_second}=1 targ v(out) val=${vhalf} ${out_second}=1
meas tran t_first trig v(out) val=${first_from} ${out_first}=1 targ v(out) val=${first_to} ${out_first}=1
meas tran t_second trig v(out) val=${second_from} ${out_second}=1 targ v(out) val=${second_to} ${out_second}=1
meas tran v_settled find v(out) at=${t_settled}
echo "RESULT ${key} $$&d_first $$&d_second $$&t_first $$&t_second $$&v_settled"
destroy all
