* noise: sampled kT/C and OTA noise of the integrator, from .noise

.include $ROOT/circuits/network.spice

* supplies and references
Vdd vdd 0 {vdd}
Vrange range_src 0 {range*vdd}
Rrange range_src range 1k
Iref vdd iref 100n
Xbias iref range vbn vbcn vbp vbcp vdd 0 bias
Vcm vcm_src 0 0.5
Rcm vcm_src vcm 1k
Vin vin_src 0 dc 0.6 ac 1
Rin vin_src vin 100k
Vrefp vrefp_src 0 0.8
Rrefp vrefp_src vrefp 1k
Vrefn vrefn_src 0 0.4
Rrefn vrefn_src vrefn 1k

* phase levels, held in p1 and moved to p2 with bit 1 in the control section
.csparam supply = {vdd}
Vp1 p1 0 {vdd}
Ep1b p1b 0 vdd p1 1
Vp2 p2 0 0
Ep2b p2b 0 vdd p2 1

* integrator
Xnet vin vrefp vrefn vcm sp sn outp outn p1 p1b p1 p1b p2 p2b p2 p2b p2 p2b 0 vdd 0 vdd vdd 0 network
Xota gp gn outp outn cmc vbn vbcn vbp vbcp vdd 0 ota
Xcmfb outp outn vcm cmc vbn vdd 0 cmfb

* comparator inputs, estimated
Ccp outp 0 4f
Ccn outn 0 4f

* DC path for the summing nodes, bench only
* 1 GOhm across each Ci sets the floating summing nodes and acts below 300 Hz.
Rdp sp outn 1g
Rdn sn outp 1g

* noise input in series with the positive OTA gate, bench only
Vnoise gp sp dc 0 ac 1
Vshort gn sn dc 0

* voltage across each Cs
* Each Cs leaves its phase with a charge error of Cs times the noise across it,
* so the difference of the two halves is the input-referred noise.
Eqp qp 0 xnet.lp xnet.rp 1
Eqn qn 0 xnet.ln xnet.rn 1

.control
set num_threads=1

* sample vin in p1
* use the sparse solver, as KLU breaks .noise
noise v(qp, qn) Vin dec 10 0.1 100g 1
setplot noise1
write noise_sampling.raw
destroy all

* integrate in p2
alter vp1 dc = 0
alter vp2 dc = $&supply
noise v(qp, qn) Vnoise dec 10 0.1 100g 1
setplot noise1
write noise_ota.raw
.endc
.end
