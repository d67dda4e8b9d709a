drift: tail current error after a trim at one end of the temperature range, with the code held at the other
.include benches/fixture.sp

.include benches/steady.sp
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50

.param code3=1 code2=0 code1=0 code0=0 hold=-50u
vtrim3 trim3_in chipgnd {code3*vddl}
vtrim2 trim2_in chipgnd {code2*vddl}
vtrim1 trim1_in chipgnd {code1*vddl}
vtrim0 trim0_in chipgnd {code0*vddl}
iforce 0 xdut.xcomparator.d2 pwl(0 {hold} 1n {hold} 3n 0)

* ilatch holds the comparator's gain stage where the code leaves it on a trip at
* the measuring temperature, as in benches/opsearch.sp, so that the operating
* point there has a solution.
.param latch=0
ilatch 0 xdut.xcomparator.o2 dc {latch} pwl(0 0 1 0)

* The search of benches/opsearch.sp runs at the trim temperature, and the held code
* is then measured at the other end. A reset restores the corner's .temp, so the
* temperature is set again after every reset.
.control
foreach phase 1 2
  if $phase = 1
    set trim_temp = -20
    set run_temp = 85
  else
    set trim_temp = 85
    set run_temp = -20
  end
  alterparam code3 = 1
  alterparam code2 = 0
  alterparam code1 = 0
  alterparam code0 = 0
  alterparam hold = -50u
  foreach bit 3 2 1 0
    alterparam code$bit = 1
    reset
    option temp = $trim_temp
    tran 20p 10n
    let decision = v(cmp_out)[length(v(cmp_out)) - 1]
    if decision > v(vddl)[0] / 2
      alterparam code$bit = 0
      alterparam hold = 50u
      echo "setup: phase $phase trim$bit 0"
    else
      alterparam hold = -50u
      echo "setup: phase $phase trim$bit 1"
    end
  end
  alterparam latch = 0
  reset
  option temp = $run_temp
  tran 200p 40n
  let level = v(xdut.xcomparator.o2)[length(v(xdut.xcomparator.o2)) - 1] / v(vddl)[0]
  if level > 0.15
    if level < 0.95
      if level > 0.5
        alterparam latch = 10u
      else
        alterparam latch = -10u
      end
    end
  end
  alterparam hold = 0
  reset
  option temp = $run_temp
  op
  let tail1 = i(l.xdut.xlna.xle1p.l1) + i(l.xdut.xlna.xle1n.l1)
  let tail2 = i(l.xdut.xlna.xle2p.l1) + i(l.xdut.xlna.xle2n.l1)
  let error1 = 100 * abs(tail1 / (50 * i(viref)) - 1)
  let error2 = 100 * abs(tail2 / (60 * i(viref)) - 1)
  if error1 > error2
    let worst = error1
  else
    let worst = error2
  end
  if $phase = 1
    echo "cold_trim_hot_pct = $&worst"
  else
    echo "hot_trim_cold_pct = $&worst"
  end
end
rusage totalcputime
.endc
.end
