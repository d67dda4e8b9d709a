noise: LNA noise figure at 61 GHz with its pads, bumps and input network
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp

* SOURCE AT 290 K
vsource source_p source_n dc 0 ac 1
rsource_p source_p rfp_board 50 temp=16.85
rsource_n source_n rfn_board 50 temp=16.85
rfloat_p source_p 0 1g noisy=0
rfloat_n source_n 0 1g noisy=0

.control
echo "setup: frequency 61e9"
noise v(xdut.lnap, xdut.lnan) vsource lin 10 57e9 66e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
