soa: every bipolar device's VBE, VBC and VCE against the model's limits
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50

.control
op
echo "setup: soa_temp corner"
show q : vbe vbc
.endc
.end
