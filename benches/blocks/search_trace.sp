search_trace: comparator input and state in each trial of the transient search, as in the trim bench
.include benches/fixture.sp
.include benches/powerup.sp

rrf_p rfp_board 0 50
rrf_n rfn_board 0 50
rlo_p lop_board 0 50
rlo_n lon_board 0 50

.save v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(cmp_out) v(vddl)
+ v(xdut.xcomparator.tailf) v(xdut.xcomparator.repf)
.tran 10p 93n 0 100p uic

.control
run
let input_mv = 1000 * (v(xdut.xcomparator.tailf) - v(xdut.xcomparator.repf))
let half = v(vddl)[length(v(vddl)) - 1] / 2
let state = 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half) + 2 * (v(trim1) gt half) + (v(trim0) gt half)
meas tran done_at when v(done)=$&half rise=1 td=20n

* TRIALS
* The logic updates the code on the clock edge that ends a trial, ten clocks
* apart, and bit 0's edge also raises done. cmp_sync at that edge holds cmp from
* three clocks before it, counting the clock that d_cosim adds at its input, so
* the input and cmp are read 3.2 ns ahead. moved is how long before the edge cmp
* last crossed vddl/2 within the trial, 0 if it did not.
foreach bit 3 2 1 0
  let ends = done_at - $bit * 10e-9 - 0.3e-9
  let read = ends - 3.2e-9
  let starts = ends - 9.5e-9
  meas tran trial find state at=$&read
  meas tran input find input_mv at=$&read
  meas tran cmp find v(cmp_out) at=$&read
  meas tran lowest min v(cmp_out) from=$&starts to=$&ends
  meas tran highest max v(cmp_out) from=$&starts to=$&ends
  let decision = cmp gt half
  let toggled = (highest gt half) and (lowest lt half)
  let moved = 0
  if toggled
    meas tran crossed when v(cmp_out)=$&half cross=last from=$&starts to=$&ends
    let moved = 1e9 * (ends - crossed)
  end
  echo "trial$bit = $&trial"
  echo "input$bit = $&input"
  echo "cmp$bit = $&decision"
  echo "moved$bit = $&moved"
end
meas tran code find state at=92e-9
echo "code = $&code"
.endc
.end
