soa: every bipolar device's VBE, VBC and VCE at its terminals against the model's limits, and the largest forward VBC
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50

* The model's own vbe and vbc (show) are taken inside its emitter and collector
* resistances. The post takes each device's nodes from the expanded listing and
* their voltages from the operating point instead.
.control
op
listing e > soa_listing.txt
print all > soa_nodes.txt
rusage time
.endc
.end
