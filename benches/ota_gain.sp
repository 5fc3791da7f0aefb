OTA DC gain over the integrator output swing

.include $ROOT/circuits/network.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vrange rangex 0 {range*vdd}
Rrange rangex range 1k
Iref vdd iref 100n
XB iref range vbn vbcn vbp vbcp vdd 0 bias
Vcm vcmx 0 0.5
Rcm vcmx vcm 1k
Vin vinx 0 0.6
Rin vinx vin 100k
Vrefp vrefpx 0 0.8
Rrefp vrefpx vrefp 1k
Vrefn vrefnx 0 0.4
Rrefn vrefnx vrefn 1k

* OTA and CMFB with the integrator held in p2 with bit 1
* Phase pins: p1 p1b p1d p1db, p2 p2b p2d p2db, selp selpb seln selnb, rst rstb.
XN vin vrefp vrefn vcm inp inn outp outn 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 network
XO inp inn outp outn cmc vbn vbcn vbp vbcp vdd 0 ota
XC outp outn vcm cmc vbn vdd 0 cmfb

* Output servo
* The servo sets the differential output to vtarget by driving the input
* difference, which it holds scaled up by 1000 at node ctl so that the
* microvolt-level input stays well above the solver tolerance. Its gain of
* 1e4 still holds the output within about 10 uV of the target. With 1e6 the
* operating point failed on the extracted netlist at the ss corners, because
* ctl then settles only once the output error is below a picovolt.
Vtarget target 0 0
Eerr ctl 0 vol='1e4 * (v(target) - v(outp) + v(outn))'
Rctl ctl 0 1meg
Einp inpx vcm vol='0.0005 * v(ctl)'
Einn innx vcm vol='-0.0005 * v(ctl)'
Rinp inpx inp 1k
Rinn innx inn 1k

.control
set num_threads=1

* Sweep outward from zero in both directions
dc Vtarget 0 0.22 0.005
let voutp = v(outp) - v(outn)
let vinp = v(ctl) / 1000
let gp = deriv(voutp) / deriv(vinp)
let cmp = (v(outp) + v(outn)) / 2 - v(vcm)
dc Vtarget 0 -0.22 -0.005
let voutn = v(outp) - v(outn)
let vinn = v(ctl) / 1000
let gn = deriv(voutn) / deriv(vinn)
let cmn = (v(outp) + v(outn)) / 2 - v(vcm)

* Keep the least gain and the largest common-mode error within +-0.2 V
let worst = 1e9
let cmworst = 0
let n = length(dc1.gp)
let i = 0
while i < n
  if abs(dc1.voutp[i]) <= 0.2001
    if dc1.gp[i] < worst
      let worst = dc1.gp[i]
    end
    if abs(dc1.cmp[i]) > cmworst
      let cmworst = abs(dc1.cmp[i])
    end
  end
  if abs(voutn[i]) <= 0.2001
    if gn[i] < worst
      let worst = gn[i]
    end
    if abs(cmn[i]) > cmworst
      let cmworst = abs(cmn[i])
    end
  end
  let i = i + 1
end
let wdb = 20 * log10(worst)
let g0 = 20 * log10(dc1.gp[0])
let vos = dc1.vinp[0] * 1e6
let gplus = 20 * log10(dc1.gp[40])
let gminus = 20 * log10(gn[40])
let cm0 = dc1.cmp[0] * 1000
let cmhi = dc1.cmp[40] * 1000
let cmlo = cmn[40] * 1000
let cmmv = cmworst * 1000
echo "gain at zero output $&g0 dB, at +0.2 V $&gplus dB, at -0.2 V $&gminus dB"
echo "input for zero output $&vos uV"
echo "output common mode less vcm: $&cm0 mV at zero output, $&cmhi mV at +0.2 V, $&cmlo mV at -0.2 V"
echo "gain_db = $&wdb"
echo "cm_error_mv = $&cmmv"
.endc
.end
