* each bench's operating point: Newton from the nodeset, else a transient operating point of 5 ms; the kit's
* res_xhigh_po lets Newton reach states with inner nodes at tens of volts, which these port checks refuse. the
* options that found it stay set for the analyses that follow
let tries = 0
let sane = 0
while sane = 0
  if tries = 1
    optran 0 0 0 1u 5m 0
  end
  if tries = 2
    break
  end
  op
  let sane = 1
  if (v(in) < 0.4) | (v(in) > 1.2)
    let sane = 0
  end
  if (v(pre) - v(in) < 0.45) | (v(pre) - v(in) > 0.8)
    let sane = 0
  end
  if (v(out) < 0.5) | (v(out) > 1.7)
    let sane = 0
  end
  if (i(vvdd) > 0) | (i(vvdd) < -2m)
    let sane = 0
  end
  let tries = tries + 1
end
if sane = 0
  echo "error: no operating point with the ports in range"
  quit 1
end
