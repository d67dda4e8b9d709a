.param code3=1 code2=0 code1=0 code0=0
vtrim3 trim3_in chipgnd {code3*vddl}
vtrim2 trim2_in chipgnd {code2*vddl}
vtrim1 trim1_in chipgnd {code1*vddl}
vtrim0 trim0_in chipgnd {code0*vddl}

.control
foreach bit 3 2 1 0
  alterparam code$bit = 1
  reset
  op
  if v(cmp_out) > v(vddl) / 2
    alterparam code$bit = 0
    echo "setup: trim$bit 0"
  else
    echo "setup: trim$bit 1"
  end
end
reset
destroy all
.endc
