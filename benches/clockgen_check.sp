Clock generator and feedback select check

.param tclk={range > 0.5 ? 976.5625n : 15.625u}
.csparam tclk={tclk}

* supply the clock generator on its own source to read its current
Vdd vdd 0 {vdd}
Vddclk vddclk 0 {vdd}
Vss vss 0 0
Vrange range 0 {range*vdd}

* drive clk like a logic output, 50% duty; the control section sets its edges
.csparam vsupply={vdd}
Vclk clksrc 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clksrc clk 1k

Xdut clk p1 p1b p1d p1db p2 p2b p2d p2db vddclk vss clockgen

* load each phase with its switches and 5 fF of wire
Vmid mid 0 0.5
Xl1a mid mid p1 p1b vdd vss tgate
Xl1b mid mid p1 p1b vdd vss tgate
Xl1da mid mid p1d p1db vdd vss tgate
Xl1db mid mid p1d p1db vdd vss tgate
Xl2a mid mid p2 p2b vdd vss tgate
Xl2b mid mid p2 p2b vdd vss tgate
Xl2da mid mid p2d p2db vdd vss tgate
XCw1 p1 vss cap_cmim w=1.8u l=1.8u
XCw1b p1b vss cap_cmim w=1.8u l=1.8u
XCw1d p1d vss cap_cmim w=1.8u l=1.8u
XCw1db p1db vss cap_cmim w=1.8u l=1.8u
XCw2 p2 vss cap_cmim w=1.8u l=1.8u
XCw2b p2b vss cap_cmim w=1.8u l=1.8u
XCw2d p2d vss cap_cmim w=1.8u l=1.8u
XCw2db p2db vss cap_cmim w=1.8u l=1.8u

* decide on an input whose sign flips every clock, so bit toggles
Vinp inpsrc 0 pulse(0.51 0.49 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Rinp inpsrc inp 100k
XCinp inp vss cap_cmim w=5.7u l=5.7u
Vinn innsrc 0 0.5
Rinn innsrc inn 100k
XCinn inn vss cap_cmim w=5.7u l=5.7u
Xcmp inp inn p1 bit bitb vdd vss comparator
Xbitb bitb bitbl vdd vss inverter

* select the feedback switches and load them
Xsel bit p2d selp selpb seln selnb vdd vss dacsel
Xlp mid mid selp selpb vdd vss tgate
Xln mid mid seln selnb vdd vss tgate
XCwp selp vss cap_cmim w=1.8u l=1.8u
XCwpb selpb vss cap_cmim w=1.8u l=1.8u
XCwn seln vss cap_cmim w=1.8u l=1.8u
XCwnb selnb vss cap_cmim w=1.8u l=1.8u

.control
set num_threads=1
save vddclk clk p1 p1b p1d p1db p2 p2b p2d p2db bit selp selpb seln selnb i(vddclk)
let tstop = 3.3*tclk
let tmax = tclk/100
let edges = vector(2)
let edges[0] = 0.5e-9
let edges[1] = 5e-9

* repeat with fast and slow input clock edges
foreach k 0 1
  let te = edges[$k]
  let pw = tclk/2 - te
  let td = tclk/2
  alter @vclk[pulse] = [ 0 $&vsupply $&td $&te $&te $&pw $&tclk ]
  tran 0.1n $&tstop 0 $&tmax
  let h = 0.5*vsupply
  let edge_ns = 1e9*te
  echo "input clock edges $&edge_ns ns"

  * time the p1 to p2 edges after the clk fall at 2 tclk
  let ts = 1.9*tclk
  meas tran a1 when v(p1)=$&h fall=1 td=$&ts > /dev/null
  meas tran a2 when v(p1b)=$&h rise=1 td=$&ts > /dev/null
  meas tran a3 when v(p1d)=$&h fall=1 td=$&ts > /dev/null
  meas tran a4 when v(p1db)=$&h rise=1 td=$&ts > /dev/null
  meas tran b1 when v(p2)=$&h rise=1 td=$&ts > /dev/null
  meas tran b2 when v(p2b)=$&h fall=1 td=$&ts > /dev/null
  meas tran b3 when v(p2d)=$&h rise=1 td=$&ts > /dev/null
  meas tran b4 when v(p2db)=$&h fall=1 td=$&ts > /dev/null

  * time the p2 to p1 edges after the clk rise at 2.5 tclk
  let ts = 2.4*tclk
  meas tran c1 when v(p2)=$&h fall=1 td=$&ts > /dev/null
  meas tran c2 when v(p2b)=$&h rise=1 td=$&ts > /dev/null
  meas tran c3 when v(p2d)=$&h fall=1 td=$&ts > /dev/null
  meas tran c4 when v(p2db)=$&h rise=1 td=$&ts > /dev/null
  meas tran d1 when v(p1)=$&h rise=1 td=$&ts > /dev/null
  meas tran d2 when v(p1b)=$&h fall=1 td=$&ts > /dev/null
  meas tran d3 when v(p1d)=$&h rise=1 td=$&ts > /dev/null
  meas tran d4 when v(p1db)=$&h fall=1 td=$&ts > /dev/null

  * report gaps, left-plate delays and complement skew
  let gap12 = 1e9*(min(min(b1,b2),min(b3,b4)) - max(max(a1,a2),max(a3,a4)))
  let gap21 = 1e9*(min(min(d1,d2),min(d3,d4)) - max(max(c1,c2),max(c3,c4)))
  let gap = min(gap12, gap21)
  let delay1 = 1e9*(a3 - a1)
  let delay2 = 1e9*(c3 - c1)
  let skewa = max(max(abs(a1-a2),abs(a3-a4)),max(abs(b1-b2),abs(b3-b4)))
  let skewb = max(max(abs(c1-c2),abs(c3-c4)),max(abs(d1-d2),abs(d3-d4)))
  let skew = 1e12*max(skewa, skewb)
  echo "gap12_ns_edge$k = $&gap12"
  echo "gap21_ns_edge$k = $&gap21"
  echo "gap_ns_edge$k = $&gap"
  echo "delay1_ns_edge$k = $&delay1"
  echo "delay2_ns_edge$k = $&delay2"
  echo "skew_ps_edge$k = $&skew"

  * check the feedback select in p2 with bit 1 and 0 and in p1
  let failures = 0
  let n = 0
  foreach frac 1.25 1.75 2.25 2.75 3.25
    let tk = $frac*tclk
    meas tran sb find v(bit) at=$&tk > /dev/null
    meas tran sd find v(p2d) at=$&tk > /dev/null
    meas tran sp find v(selp) at=$&tk > /dev/null
    meas tran spb find v(selpb) at=$&tk > /dev/null
    meas tran sn find v(seln) at=$&tk > /dev/null
    meas tran snb find v(selnb) at=$&tk > /dev/null
    let wantp = (sb gt h) & (sd gt h)
    let wantn = (sb lt h) & (sd gt h)
    let failures = failures + ((sp gt h) ne wantp) + ((spb gt h) eq wantp) + ((sn gt h) ne wantn) + ((snb gt h) eq wantn)
    let n = n + (sd gt h)
  end
  echo "dacsel checked in $&n p2d samples"
  echo "dacsel_failures_edge$k = $&failures"

  * report the clock generator supply over the last full clock
  let t0 = 2.2*tclk
  let t1 = 3.2*tclk
  meas tran iclk avg i(vddclk) from=$&t0 to=$&t1 > /dev/null
  let energy = -1e12*iclk*vsupply*tclk
  let power = -1e6*iclk*vsupply
  echo "clockgen_energy_pj_edge$k = $&energy"
  echo "clockgen_power_uw_edge$k = $&power"
  destroy all
end
.endc
.end
