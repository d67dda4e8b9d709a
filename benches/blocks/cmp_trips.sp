cmp_trips: comparator trips and hysteresis on a slow input sweep, and its decision time on a 10 mV step
xdut tail rep cmp vcc 0 vcc vddl 0 comparator
xload cmp_out cmp vddl 0 sg13g2_buf_1
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}

* INPUTS
* rep comes through the replica's 3.5 kohm and tail through the stage-1 tail resistor.
* The tail input sweeps 0.35 V -5 to +5 mV and back at 10 uV/ns, then steps from
* -5 mV to +5 mV at 2.2 us and back at 2.4 us, which is about one DAC step.
vrep rep_source 0 0.35
rrep rep_source rep 3.5k
vtail tail_source 0 pwl(0 0.345 100n 0.345 1100n 0.355 2100n 0.345 2200n 0.345 2200.1n 0.355 2400n 0.355 2400.1n 0.345 2600n 0.345)
rtail tail_source tail 70

.save v(tail) v(rep) v(cmp) v(vddl)
.tran 100p 2600n 0 200p

.control
run
let input_mv = 1000 * (v(tail) - v(rep))
meas tran trip_rise_mv find input_mv when v(cmp)=v(vddl)/2 rise=1
meas tran trip_fall_mv find input_mv when v(cmp)=v(vddl)/2 fall=1
let hysteresis_mv = trip_rise_mv - trip_fall_mv
let offset_mv = (trip_rise_mv + trip_fall_mv) / 2
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
meas tran rise_at when v(cmp)=v(vddl)/2 rise=2
meas tran fall_at when v(cmp)=v(vddl)/2 fall=2
let decision_rise_ns = 1e9 * (rise_at - 2200n)
let decision_fall_ns = 1e9 * (fall_at - 2400n)
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
.endc
.end
