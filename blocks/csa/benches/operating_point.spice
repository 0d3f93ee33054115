* the kit's res_xhigh_po lets Newton settle in states with inner nodes at tens of volts, so every bench checks
* its operating point against a port window before it goes on. the window is a fraction of the supply because
* the ports and the bias current follow VDD (at 1.98 V OUT rests at 1.72 V at ff_85, past a fixed 1.7 V)

* from the tt_27 nodeset Newton needs more than its default 100 iterations at the cold corners. the feedback
* gate sits on a node of hundreds of megohms, and at the default vntol the operating point leaves it far enough
* off that the transients after it drift by several millivolts at OUT for tens of microseconds (ss_27)
option itl1=500 vntol=1e-8

* when Newton, gmin stepping and source stepping all fail, ngspice's last resort is a transient from a dead
* circuit with the sources ramped in 1 us; the start-up path settles the block within its 200 us, which
* ngspice's own 10 us would leave with the bias filters half charged. every analysis after this one takes the
* same path to its own operating point
optran 1 1 1 0.5u 200u 1u

* gmin stepping can end in a false state that the window refuses, and is left out of the second try
let tries = 0
let sane = 0
while (sane = 0) & (tries < 2)
  if tries = 1
    optran 1 0 1 0.5u 200u 1u
  end
  op
  let tries = tries + 1

  * port window
  let supply = @vvdd[dc]
  if (v(in) >= 0.2 * supply) & (v(in) <= 0.7 * supply)
    if (v(pre) - v(in) >= 0.15 * supply) & (v(pre) - v(in) <= 0.45 * supply)
      if (v(out) >= 0.25 * supply) & (v(out) <= 0.95 * supply)
        if (-i(vvdd) >= 0) & (-i(vvdd) <= supply / 900)
          let sane = 1
        end
      end
    end
  end
end

* a failed op leaves its plot without values, and every test above is then false
if sane = 0
  echo "error: no operating point with the ports in range"
  quit 1
end
