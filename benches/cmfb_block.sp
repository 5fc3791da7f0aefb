Output common mode set by the CMFB amplifier

.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/bias.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vrange rangex 0 {range*vdd}
Rrange rangex range 1k
Iref vdd iref 100n
XB iref range vbn vbcn vbp vbcp vdd 0 bias
Vcm vcmx 0 0.5
Rcm vcmx vcm 1k

* OTA with its common-mode loop closed through the CMFB amplifier
XO inp inn outp outn cmc vbn vbcn vbp vbcp vdd 0 ota
XC outp outn vcm cmc vbn vdd 0 cmfb

* Output servo
* The servo sets the differential output to vtarget by driving the input
* difference, which it holds scaled up by 1000 at node ctl so that the
* microvolt-level input stays well above the solver tolerance.
Vtarget target 0 0
Eerr ctl 0 vol='1e6 * (v(target) - v(outp) + v(outn))'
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
let cmp = (v(outp) + v(outn)) / 2 - v(vcm)
dc Vtarget 0 -0.22 -0.005
let voutn = v(outp) - v(outn)
let cmn = (v(outp) + v(outn)) / 2 - v(vcm)

* Keep the largest common-mode error within +-0.2 V
let cmworst = 0
let n = length(dc1.cmp)
let i = 0
while i < n
  if abs(dc1.voutp[i]) <= 0.2001
    if abs(dc1.cmp[i]) > cmworst
      let cmworst = abs(dc1.cmp[i])
    end
  end
  if abs(voutn[i]) <= 0.2001
    if abs(cmn[i]) > cmworst
      let cmworst = abs(cmn[i])
    end
  end
  let i = i + 1
end
let cm0 = abs(dc1.cmp[0]) * 1000
let cmsigned = dc1.cmp[0] * 1000
let cmhi = dc1.cmp[40] * 1000
let cmlo = cmn[40] * 1000
let cmmv = cmworst * 1000
echo "output common mode less vcm: $&cmhi mV at +0.2 V, $&cmlo mV at -0.2 V"
echo "cm_error_mv = $&cm0"
echo "cm_signed_mv = $&cmsigned"
echo "swing_cm_error_mv = $&cmmv"
.endc
.end
