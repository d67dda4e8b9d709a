.include benches/search.sp

* late_vcc = 0: vcc is up before reset ends. late_vcc = 1: the logic leaves reset
* first and vcc ramps from 0 V after it.
* vcc rises in 10 ns. A 2 ns ramp couples about 0.5 mA through the interstage
* capacitors into the stage-2 bases before the cascode bias is up, saturates that
* pair, and stops ngspice in the HBT self-heating model at -20 C.
* The benches start their transients with uic, from every node at 0 V, because
* the operating point at vcc = 0 V leaves every HBT at zero current and does not
* converge at -20 C.
.param late_vcc=0 ramp=10n
vsupply_source vsupply 0 pwl(0 0 {0.5n+1.5n*late_vcc} 0 {0.5n+1.5n*late_vcc+ramp} {vdd})
vvddl_source vddl_supply 0 {vddl}

* enable falls at sleep and rises at wake, after the end of every bench but the
* wake bench, which sets both
.param sleep=1 wake=2
venable_source enable_in chipgnd pwl(0 {vddl} {sleep} {vddl} {sleep+100p} 0 {wake} 0 {wake+100p} {vddl})

* The clock is a 1 GHz sine that the kit buffer in the search squares up. A pulse
* source puts a breakpoint on every edge, and at -20 C ngspice stops at such
* breakpoints during the supply ramp while HBTs are saturated.
* clock_stop and clock_start, whole ns, stop the clock low for a standby, as a
* host may once bias_enable has fallen. Every bench but the wake bench leaves
* them past its end.
.param clock_stop=1 clock_start=2
.func clock_on(t) {t < clock_stop || t >= clock_start ? 1 : 0}
bclock clock chipgnd v = {vddl/2} * (1 - cos(2*pi*1G*time)) * clock_on(time)
vreset reset_n chipgnd pwl(0 0 {(1.5n+ramp)*(1-late_vcc)+1n*late_vcc} 0 {(1.6n+ramp)*(1-late_vcc)+1.1n*late_vcc} {vddl})
xsearch clock reset_n ready_out cmp_out enable_in trim3_in trim2_in trim1_in trim0_in done bias_enable vddl chipgnd search
