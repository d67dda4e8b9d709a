ripple: conversion gain at 57, 59, 61, 63 and 66 GHz RF after one trim search, 5 GHz IF, and at their images 47, 51 and 56 GHz
.include benches/fixture.sp
.include benches/powerup.sp

* TONES
* One search, then five 0.9 ns segments: 0.3 ns to settle and a window of three
* IF periods each.
* The LO follows the RF 5 GHz below it, so the IF stays at 5 GHz. As in the
* chain bench, the tones start after the search and vpace holds the steps.
* Three image segments follow, the RF at 47, 51 and 56 GHz with the LO at 52,
* 56 and 61 GHz, 5 GHz above it, so each repeats the LO of the 57, 61 or 66 GHz
* segment and the IF stays at 5 GHz.
.param prf_dbm=-40 plo_dbm=0 first=89n segment=0.9n pace_hz=280G
.param emf_rf={sqrt(800m*pow(10,prf_dbm/10))} emf_lo={sqrt(800m*pow(10,plo_dbm/10))}
.csparam pin_value={prf_dbm}
* The phase runs on across each change of frequency and starts from zero at first,
* so no source jumps.
.func rf_phase(t) {t < first+segment ? 57e9*(t-first) : t < first+2*segment ? 57e9*segment + 59e9*(t-first-segment) : t < first+3*segment ? 116e9*segment + 61e9*(t-first-2*segment) : t < first+4*segment ? 177e9*segment + 63e9*(t-first-3*segment) : t < first+5*segment ? 240e9*segment + 66e9*(t-first-4*segment) : t < first+6*segment ? 306e9*segment + 47e9*(t-first-5*segment) : t < first+7*segment ? 353e9*segment + 51e9*(t-first-6*segment) : 404e9*segment + 56e9*(t-first-7*segment)}
* The LO's phase is the RF's plus lo_offset, which turns at the first image
* segment, so the LO moves from 5 GHz below the RF to 5 GHz above it unbroken.
.func lo_offset(t) {t < first+5*segment ? -5e9*(t-first) : 5e9*(t-first-10*segment)}
.func on(t) {t >= first ? 1 : 0}
brf_p rf_source_p 0 v = {emf_rf/2} * on(time) * sin(2*pi*rf_phase(time))
brf_n rf_source_n 0 v = {-emf_rf/2} * on(time) * sin(2*pi*rf_phase(time))
rrf_p rf_source_p rfp_board 50
rrf_n rf_source_n rfn_board 50
blo_p lo_source_p 0 v = {emf_lo/2} * on(time) * sin(2*pi*(rf_phase(time) + lo_offset(time)))
blo_n lo_source_n 0 v = {-emf_lo/2} * on(time) * sin(2*pi*(rf_phase(time) + lo_offset(time)))
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50
* vpace starts 0.5 ns ahead of the tones. Started at first, its breakpoint made
* ngspice cut the step to nothing at ss_hot, in the ready detector's xqr.
vpace pace 0 sin(0 1 {pace_hz} {first-0.5n})
cpace pace 0 1p

.save v(ifp_load) v(ifn_load) v(vsupply) i(vsupply_source) v(done) v(vddl)
.param tmax=100p
.tran 10p 96.2n 0 {tmax} uic

.control
echo "setup: tone 57e9 59e9 61e9 63e9 66e9"
echo "setup: image 47e9 51e9 56e9"
echo "setup: if_hz 5e9"
echo "setup: pin_dbm $&pin_value"
echo "setup: window_start 89.3e-9"
echo "setup: window_stop 89.9e-9"
echo "setup: settle 0.3e-9"
echo "setup: segment 0.9e-9"
run
let psupply = -v(vsupply) * i(vsupply_source)
wrdata chain.dat v(ifp_load) v(ifn_load) psupply v(done) v(vddl)
rusage time
.endc
.end
