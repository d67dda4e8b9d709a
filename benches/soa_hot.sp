soa_hot: every bipolar device's VBE, VBC and VCE at its terminals against the model's limits at 85 C
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50

* No locked corner pairs the top rail with 85 C, where every VBE is lowest and
* so every VCE that hangs from a fixed line is highest. Each corner's process
* and supply run again at 85 C with the code found at the corner. A reset
* restores the corner's .temp, so the temperature is set after it.
.control
reset
option temp = 85
op
listing e > soa_listing.txt
print all > soa_nodes.txt
rusage time
.endc
.end
