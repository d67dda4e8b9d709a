opsearch_trace: comparator input in each trial of the search over operating points, and its decision from either start state
.include benches/fixture.sp
.include benches/steady.sp

rrf_p rfp_board 0 50
rrf_n rfn_board 0 50

* The trials of benches/opsearch.sp, each run a second time from the other
* comparator state. A trial whose two decisions differ lies inside the band
* where both states are stable.
.param code3=1 code2=0 code1=0 code0=0 hold=-50u
vtrim3 trim3_in chipgnd {code3*vddl}
vtrim2 trim2_in chipgnd {code2*vddl}
vtrim1 trim1_in chipgnd {code1*vddl}
vtrim0 trim0_in chipgnd {code0*vddl}
iforce 0 xdut.xcomparator.d2 pwl(0 {hold} 1n {hold} 3n 0)

.control
* Each analysis opens a new plot, so the state between trials is kept in variables.
set high = 0
set code = 0
foreach bit 3 2 1 0
  alterparam code$bit = 1

  * OTHER STATE
  if $high > 0
    alterparam hold = -50u
  else
    alterparam hold = 50u
  end
  reset
  tran 20p 10n
  let last = length(v(cmp_out)) - 1
  let other = v(cmp_out)[last] gt v(vddl)[0] / 2
  set other = "$&other"

  * PREVIOUS STATE, AS THE SEARCH
  if $high > 0
    alterparam hold = 50u
  else
    alterparam hold = -50u
  end
  reset
  tran 20p 10n
  let last = length(v(cmp_out)) - 1
  let half = v(vddl)[0] / 2
  let input = 1000 * (v(xdut.xcomparator.tailf)[last] - v(xdut.xcomparator.repf)[last])
  let decision = v(cmp_out)[last] gt half
  let trial = 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
  echo "trial$bit = $&trial"
  echo "input$bit = $&input"
  echo "cmp$bit = $&decision"
  echo "other$bit = $other"
  if decision > 0
    alterparam code$bit = 0
    set high = 1
  else
    set high = 0
    let sum = $code + 2 ^ $bit
    set code = "$&sum"
  end
end
echo "code = $code"
.endc
.end
