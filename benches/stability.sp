OTA and CMFB loop gain in p1, p2 and reset

.include $ROOT/benches/integrator.spice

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

* Differential loop, broken at the OTA input gates
* The 1 GH inductors close the DC loop; the 1 F capacitors inject the AC
* signal. Gate levels: p1 = (vdd 0 0 vdd 0 vdd), p2 = (0 vdd vdd 0 0 vdd),
* reset = p1 with rst on.
XD1 gp1 gn1 sp1 sn1 op1 on1 op1 on1 vin vrefp vcm vbn vbcn vbp vbcp vdd 0 0 vdd 0 vdd vdd 0 stage
XD2 gp2 gn2 sp2 sn2 op2 on2 op2 on2 vin vrefp vcm vbn vbcn vbp vbcp 0 vdd vdd 0 0 vdd vdd 0 stage
XD3 gp3 gn3 sp3 sn3 op3 on3 op3 on3 vin vrefp vcm vbn vbcn vbp vbcp vdd 0 0 vdd vdd 0 vdd 0 stage
LP1 sp1 gp1 1g
LN1 sn1 gn1 1g
LP2 sp2 gp2 1g
LN2 sn2 gn2 1g
LP3 sp3 gp3 1g
LN3 sn3 gn3 1g
CIP1 gp1 injp 1
CIN1 gn1 injn 1
CIP2 gp2 injp 1
CIN2 gn2 injn 1
CIP3 gp3 injp 1
CIN3 gn3 injn 1
Vinjp injp 0 dc 0 ac 0.5
Vinjn injn 0 dc 0 ac 0.5 180

* Common-mode loop, broken at the DDA sense gates
* CDx restores the sense-gate capacitance that the break moves off the outputs.
XM1 g1 h1 g1 h1 cp1 cn1 dp1 dn1 vin vrefp vcm vbn vbcn vbp vbcp vdd 0 0 vdd 0 vdd vdd 0 stage
XM2 g2 h2 g2 h2 cp2 cn2 dp2 dn2 vin vrefp vcm vbn vbcn vbp vbcp 0 vdd vdd 0 0 vdd vdd 0 stage
XM3 g3 h3 g3 h3 cp3 cn3 dp3 dn3 vin vrefp vcm vbn vbcn vbp vbcp vdd 0 0 vdd vdd 0 vdd 0 stage
LDP1 cp1 dp1 1g
LDN1 cn1 dn1 1g
LDP2 cp2 dp2 1g
LDN2 cn2 dn2 1g
LDP3 cp3 dp3 1g
LDN3 cn3 dn3 1g
CDP1 dp1 injc 1
CDN1 dn1 injc 1
CDP2 dp2 injc 1
CDN2 dn2 injc 1
CDP3 dp3 injc 1
CDN3 dn3 injc 1
CGP1 cp1 0 7f
CGN1 cn1 0 7f
CGP2 cp2 0 7f
CGN2 cn2 0 7f
CGP3 cp3 0 7f
CGN3 cn3 0 7f
Vinjc injc 0 dc 0 ac 1

.save v(gp1) v(gn1) v(sp1) v(sn1) v(gp2) v(gn2) v(sp2) v(sn2) v(gp3) v(gn3) v(sp3) v(sn3)
+ v(dp1) v(cp1) v(cn1) v(dp2) v(cp2) v(cn2) v(dp3) v(cp3) v(cn3) v(op1) v(on1)

.control
set num_threads=1
op
echo "operating point: outputs $&v(op1) $&v(on1) V, cm loop outputs $&v(cp1) V"
ac dec 40 100 1g

* Find each crossover and its phase margin
let dmmin = 180
let cmmin = 180
foreach loop 1 2
  foreach state 1 2 3
    if $loop = 1
      let tl = -(v(sp$state) - v(sn$state)) / (v(gp$state) - v(gn$state))
    else
      let tl = -(v(cp$state) + v(cn$state)) / 2 / v(dp$state)
    end
    let mg = mag(tl)
    let ph = 180 / pi * cph(tl)
    let ph = ph - 360 * floor((ph[0] + 180) / 360)
    let n = length(mg)
    let i = 1
    let fc = 0
    let pm = 180
    while i < n
      if mg[i] < 1
        if mg[i - 1] >= 1
          let x = ln(mg[i - 1]) / (ln(mg[i - 1]) - ln(mg[i]))
          let fc = frequency[i - 1] + x * (frequency[i] - frequency[i - 1])
          let pm = 180 + ph[i - 1] + x * (ph[i] - ph[i - 1])
          let i = n
        end
      end
      let i = i + 1
    end
    let a0 = mg[0]
    echo "loop $loop, state $state: crossover $&fc Hz, margin $&pm deg, low-frequency gain $&a0"
    if $loop = 1
      if pm < dmmin
        let dmmin = pm
      end
    else
      if pm < cmmin
        let cmmin = pm
      end
    end
  end
end
echo "loops: 1 is differential, 2 is common mode; states: 1 is p1, 2 is p2, 3 is reset"
echo "dm_margin_deg = $&dmmin"
echo "cm_margin_deg = $&cmmin"
.endc
.end
