Bias currents in both ranges

* One core per range
* Each copy has its own supply so that its current can be read. The OTA
* runs as a unity-gain buffer through 1 MH inductors, which only the
* operating point sees.
.subckt core range vdd vcm
Iref vdd iref 100n
XB iref range vbn vbcn vbp vbcp vdd 0 bias
XO inp inn outp outn cmc vbn vbcn vbp vbcp vdd 0 ota
XC outp outn vcm cmc vbn vdd 0 cmfb
L1 outn inp 1meg
L2 outp inn 1meg
XCLP outp 0 cap_cmim w=9.95u l=9.95u
XCLN outn 0 cap_cmim w=9.95u l=9.95u
.ends core

Vdd0 vdd0 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vlow low 0 0
Rlow low range0 1k
Vhigh high 0 {vdd}
Rhigh high range1 1k
Vcm vcmx 0 0.5
Rcm vcmx vcm 1k
X0 range0 vdd0 vcm core
X1 range1 vdd1 vcm core

.control
set num_threads=1
op

* Print each branch, slow range first
echo "range 0, currents in nA:"
let iunit = @n.x0.xb.xmu0.nsg13_lv_nmos[ids] * 1e9
let iunits = @n.x0.xb.xmu1.nsg13_lv_nmos[ids] * 1e9
let ivbp = @n.x0.xb.xmn1.nsg13_lv_nmos[ids] * 1e9
let ivbcn = @n.x0.xb.xmn2.nsg13_lv_nmos[ids] * 1e9
let ivbcp = @n.x0.xb.xmn3.nsg13_lv_nmos[ids] * 1e9
let itail = @n.x0.xo.xmt.nsg13_lv_nmos[ids] * 1e9
let ifold = @n.x0.xo.xmp1.nsg13_lv_pmos[ids] * 1e9
let isink = @n.x0.xo.xmn1.nsg13_lv_nmos[ids] * 1e9
let ibranch = @n.x0.xo.xmn3.nsg13_lv_nmos[ids] * 1e9
let idda = @n.x0.xc.xmta1.nsg13_lv_nmos[ids] * 1e9
let icmc = @n.x0.xc.xmd.nsg13_lv_nmos[ids] * 1e9
let isupply = -i(vdd0) * 1e9
echo "  reference unit $&iunit, other 15 units $&iunits"
echo "  bias branches: vbp $&ivbp, vbcn $&ivbcn, vbcp $&ivbcp"
echo "  OTA: tail $&itail, folding source $&ifold, sink $&isink, output branch $&ibranch"
echo "  CMFB: each DDA tail $&idda, cmc diode $&icmc"
echo "  supply current $&isupply, reference current included"

echo "range 1, currents in nA:"
let iunit = @n.x1.xb.xmu0.nsg13_lv_nmos[ids] * 1e9
let iunits = @n.x1.xb.xmu1.nsg13_lv_nmos[ids] * 1e9
let ivbp = @n.x1.xb.xmn1.nsg13_lv_nmos[ids] * 1e9
let ivbcn = @n.x1.xb.xmn2.nsg13_lv_nmos[ids] * 1e9
let ivbcp = @n.x1.xb.xmn3.nsg13_lv_nmos[ids] * 1e9
let itail = @n.x1.xo.xmt.nsg13_lv_nmos[ids] * 1e9
let ifold = @n.x1.xo.xmp1.nsg13_lv_pmos[ids] * 1e9
let isink = @n.x1.xo.xmn1.nsg13_lv_nmos[ids] * 1e9
let ibranch = @n.x1.xo.xmn3.nsg13_lv_nmos[ids] * 1e9
let idda = @n.x1.xc.xmta1.nsg13_lv_nmos[ids] * 1e9
let icmc = @n.x1.xc.xmd.nsg13_lv_nmos[ids] * 1e9
let isupply = -i(vdd1) * 1e9
echo "  reference unit $&iunit, other 15 units $&iunits"
echo "  bias branches: vbp $&ivbp, vbcn $&ivbcn, vbcp $&ivbcp"
echo "  OTA: tail $&itail, folding source $&ifold, sink $&isink, output branch $&ibranch"
echo "  CMFB: each DDA tail $&idda, cmc diode $&icmc"
echo "  supply current $&isupply, reference current included"
* Open range switch in the fast range
let ileak = abs(@n.x1.xb.xms1.nsg13_lv_nmos[ids]) * 1e9
let ratio = @n.x1.xo.xmn1.nsg13_lv_nmos[ids] / @n.x0.xo.xmn1.nsg13_lv_nmos[ids]
echo "open range switch leakage in the fast range: $&ileak nA"
echo "range_ratio = $&ratio"
.endc
.end
