ready_trips: vcc at which the bias block raises and drops ready, on a slow supply sweep
.include benches/fixture.sp

.param code3=1 code2=0 code1=0 code0=0
vtrim3 trim3_in chipgnd {code3*vddl}
vtrim2 trim2_in chipgnd {code2*vddl}
vtrim1 trim1_in chipgnd {code1*vddl}
vtrim0 trim0_in chipgnd {code0*vddl}
vvddl_source vddl_supply 0 {vddl}
venable_source bias_enable chipgnd {vddl}
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50
rlo_p lop_board 0 50
rlo_n lon_board 0 50

* SUPPLY SWEEP
* Up to 1.8 V in 10 ns, below every trip, then 1 mV/ns up to the corner's
* supply and back down. ready follows within a few ns, which is a few mV of the sweep. The run
* starts from uic, and ready is high for its first ns or two until n3 has charged,
* so the measures skip the first 20 ns.
vsupply_source vsupply 0 pwl(0 0 10n 1.8 {10n+(vdd-1.8)*1u} {vdd} {10n+2*(vdd-1.8)*1u} 1.8)

.save v(vcc) v(ready_out) v(vddl)
.tran 100p 1670n 0 500p uic

.control
run
meas tran rise_v find v(vcc) when v(ready_out)=v(vddl)/2 rise=1 td=20n
meas tran fall_v find v(vcc) when v(ready_out)=v(vddl)/2 fall=1 td=20n
let hysteresis_mv = 1000 * (rise_v - fall_v)
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
