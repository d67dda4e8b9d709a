* TRIM CODE
* The search of trim_sar.sv, run over operating points. Inside the comparator's
* hysteresis band both of its states are stable, and a cold operating point picks
* either one. Each trial therefore starts from the state that the previous decision
* left, as the transient search does: iforce holds the preamp in that state at the
* operating point, and a short transient releases it to zero and lets the comparator
* decide. A DC sweep cannot release it, because it stops where the comparator jumps.
* The first trial starts from cmp low, because at power-up the stage-1 tail comes up
* after the replica.
.param code3=1 code2=0 code1=0 code0=0 hold=-50u
vtrim3 trim3_in chipgnd {code3*vddl}
vtrim2 trim2_in chipgnd {code2*vddl}
vtrim1 trim1_in chipgnd {code1*vddl}
vtrim0 trim0_in chipgnd {code0*vddl}
iforce 0 xdut.xcomparator.d2 pwl(0 {hold} 1n {hold} 3n 0)

* The benches' own operating points take ilatch's DC value, and transients its
* zero PWL. A final code whose input sits on a trip of the comparator leaves its
* loop at a fold, where ngspice found no operating point (ss_cold, mismatch sample
* 1). Only there does ilatch put 10 uA into the gain stage's output o2, on the side
* that o2 has reached, which opens the loop and leaves the preamp, which loads
* sense1 and rep, as it was. Everywhere else it stays at zero.
.param latch=0
ilatch 0 xdut.xcomparator.o2 dc {latch} pwl(0 0 1 0)

.control
foreach bit 3 2 1 0
  alterparam code$bit = 1
  reset
  tran 20p 10n
  let decision = v(cmp_out)[length(v(cmp_out)) - 1]
  if decision > v(vddl)[0] / 2
    alterparam code$bit = 0
    alterparam hold = 50u
    echo "setup: trim$bit 0"
  else
    alterparam hold = -50u
    echo "setup: trim$bit 1"
  end
end

* STATE AFTER THE SEARCH
* Released at the final code from the last decision's state for 40 ns. A decided
* comparator has o2 below 15% or above 95% of vddl by then, and one that sits
* on a trip, as in mismatch sample 1 at ss_cold, has not.
reset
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
destroy all
.endc
