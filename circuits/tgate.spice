* Transmission gate

.subckt tgate a b on onb vdd vss
* 0.3 um sits past the halo threshold bump and cuts leakage; peak on-resistance about 25 kOhm at ss and -40 C
XMN a on b vss sg13_lv_nmos w=0.7u l=0.3u as=0.238p ad=0.238p ps=2.08u pd=2.08u
* about twice the NMOS width to cover the top of the span
XMP a onb b vdd sg13_lv_pmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends tgate
