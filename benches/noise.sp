* noise: sampled kT/C and OTA noise of the integrator, from .noise

.include $ROOT/benches/integrator.spice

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

* sampling network in p1: vin and vcm onto Cs through their switches
XSL vin ls vdd 0 vdd 0 tgate
XCS ls rs cap_cmim w=11.5u l=11.5u
XSR rs vcm vdd 0 vdd 0 tgate

* integrator held in p2, noise input in series with the positive OTA gate
* Cs leaves with a charge error of Cs times the noise across it, so its right plates give the input-referred noise
XI gp gn sp sn op on op on vin vrefp vcm vbn vbcn vbp vbcp 0 vdd vdd 0 0 vdd vdd 0 stage
Vnoise gp sp dc 0 ac 1
Vshort gn sn dc 0

.control
set num_threads=1
* use the sparse solver, as KLU breaks .noise
noise v(ls, rs) Vin dec 10 0.1 100g
setplot noise1
write noise_sampling.raw
destroy all
noise v(xi.rp, xi.rn) Vnoise dec 10 0.1 100g 1
setplot noise1
write noise_ota.raw
.endc
.end
