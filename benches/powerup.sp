.include benches/search.sp

* late_vcc = 0: vcc is up before reset ends. late_vcc = 1: the logic leaves reset
* first and vcc ramps from 0 V after it.
.param late_vcc=0
vsupply_source vsupply 0 pwl(0 0 {0.5n+1.5n*late_vcc} 0 {2.5n+4.5n*late_vcc} {vdd})
vvddl_source vddl_supply 0 {vddl}

vclock clock chipgnd pulse(0 {vddl} 0.5n 100p 100p 400p 1n)
vreset reset_n chipgnd pwl(0 0 {4n-3n*late_vcc} 0 {4.1n-3n*late_vcc} {vddl})
xsearch clock reset_n ready_out cmp_out trim3_in trim2_in trim1_in trim0_in done vddl chipgnd search
