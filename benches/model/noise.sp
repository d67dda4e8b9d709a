model noise: LNA noise at 61 GHz and at its image, 51 GHz, and mixer and IF buffer noise and buffer gain at 5 GHz with the LO stopped
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp

* SOURCE AT 290 K
vsource source_p source_n dc 0 ac 1
rsource_p source_p rfp_board 50 temp=16.85
rsource_n source_n rfn_board 50 temp=16.85
rfloat_p source_p 0 1g noisy=0
rfloat_n source_n 0 1g noisy=0

* IF DRIVE
* A current pair on the mixer's IF nodes stands for the quad's signal current,
* so the buffer is driven through the mixer's own loads and loaded by the pads,
* bumps and 50 ohm. It is switched on for the AC run only.
iif_p chipgnd xdut.mixifp dc 0 ac 0
iif_n chipgnd xdut.mixifn dc 0 ac 0 180

.control
* LNA, SOURCE TO MIXER INPUT
* 51 GHz is the image of 61 GHz
noise v(xdut.mixrfp, xdut.mixrfn) vsource lin 12 51e9 62e9
setplot noise1
wrdata noise_lna.dat inoise_spectrum
setplot const
destroy all

* MIXER AND BUFFER, LO STOPPED
* The quad sits at its balanced point, where both sides conduct, so this is an
* estimate of the switching mixer's noise and not a periodic noise analysis.
noise v(xdut.mixifp, xdut.mixifn) vsource lin 3 4e9 6e9
setplot noise1
wrdata noise_mixer.dat onoise_spectrum
setplot const
destroy all
noise v(ifp_load, ifn_load) vsource lin 3 4e9 6e9
setplot noise1
wrdata noise_load.dat onoise_spectrum
setplot const
destroy all

* IF BUFFER GAIN
alter vsource acmag = 0
alter iif_p acmag = 1m
alter iif_n acmag = 1m
ac lin 3 4e9 6e9
wrdata ifbuf_ac.dat v(xdut.mixifp) v(xdut.mixifn) v(ifp_load) v(ifn_load)
rusage time
.endc
.end
