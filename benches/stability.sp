OTA and CMFB loop gain in p1, p2 and reset

.include $ROOT/circuits/network.spice

* supplies and references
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

* integrator held in p1 (1), in p2 with bit 1 (2) and in reset (3)
* Phase pins: p1 p1b p1d p1db, p2 p2b p2d p2db, selp selpb seln selnb, rst rstb.
Xnet1 vin vrefp vrefn vcm sp1 sn1 op1 on1 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 network
Xnet2 vin vrefp vrefn vcm sp2 sn2 op2 on2 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 network
Xnet3 vin vrefp vrefn vcm sp3 sn3 op3 on3 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 network
Xota1 gp1 gn1 op1 on1 cmc1 vbn vbcn vbp vbcp vdd 0 ota
Xota2 gp2 gn2 op2 on2 cmc2 vbn vbcn vbp vbcp vdd 0 ota
Xota3 gp3 gn3 op3 on3 cmc3 vbn vbcn vbp vbcp vdd 0 ota
Xcmfb1 dp1 dn1 vcm cmc1 vbn vdd 0 cmfb
Xcmfb2 dp2 dn2 vcm cmc2 vbn vdd 0 cmfb
Xcmfb3 dp3 dn3 vcm cmc3 vbn vdd 0 cmfb

* comparator inputs, estimated
Ccp1 op1 0 4f
Ccn1 on1 0 4f
Ccp2 op2 0 4f
Ccn2 on2 0 4f
Ccp3 op3 0 4f
Ccn3 on3 0 4f

* DC path for the summing nodes, bench only
* 1 GOhm across each Ci sets the floating summing nodes and acts below 300 Hz.
* A path to vcm would not do: the OTA gate current of tens of pA would move
* a summing node held that way by volts.
Rdp1 sp1 on1 1g
Rdn1 sn1 op1 1g
Rdp2 sp2 on2 1g
Rdn2 sn2 op2 1g
Rdp3 sp3 on3 1g
Rdn3 sn3 op3 1g

* loop breaks, bench only
* Each loop is broken by a zero-volt source with a current source beside it,
* so that the OTA gates stay on the summing nodes and the DDA gates on the
* outputs, and the loop gain comes from one voltage and one current injection
* (double injection). Every AC magnitude is set in the control section.
Vdp1 gp1 sp1 dc 0 ac 0
Vdn1 gn1 sn1 dc 0 ac 0 180
Vdp2 gp2 sp2 dc 0 ac 0
Vdn2 gn2 sn2 dc 0 ac 0 180
Vdp3 gp3 sp3 dc 0 ac 0
Vdn3 gn3 sn3 dc 0 ac 0 180
Idp1 0 gp1 dc 0 ac 0
Idn1 0 gn1 dc 0 ac 0 180
Idp2 0 gp2 dc 0 ac 0
Idn2 0 gn2 dc 0 ac 0 180
Idp3 0 gp3 dc 0 ac 0
Idn3 0 gn3 dc 0 ac 0 180
Vcp1 dp1 op1 dc 0 ac 0
Vcn1 dn1 on1 dc 0 ac 0
Vcp2 dp2 op2 dc 0 ac 0
Vcn2 dn2 on2 dc 0 ac 0
Vcp3 dp3 op3 dc 0 ac 0
Vcn3 dn3 on3 dc 0 ac 0
Icp1 0 dp1 dc 0 ac 0
Icn1 0 dn1 dc 0 ac 0
Icp2 0 dp2 dc 0 ac 0
Icn2 0 dn2 dc 0 ac 0
Icp3 0 dp3 dc 0 ac 0
Icn3 0 dn3 dc 0 ac 0

.save v(sp1) v(sn1) v(gp1) v(gn1) v(sp2) v(sn2) v(gp2) v(gn2) v(sp3) v(sn3) v(gp3) v(gn3)
+ v(op1) v(on1) v(dp1) v(dn1) v(op2) v(on2) v(dp2) v(dn2) v(op3) v(on3) v(dp3) v(dn3)
+ i(vdp1) i(vdn1) i(vdp2) i(vdn2) i(vdp3) i(vdn3) i(vcp1) i(vcn1) i(vcp2) i(vcn2) i(vcp3) i(vcn3)

.control
set num_threads=1
op
echo "operating point in p1: outputs $&v(op1) $&v(on1) V, summing nodes $&v(sp1) $&v(sn1) V"

* inject differential voltage, then differential current, at the OTA gates
alter @vdp1[acmag] = 0.5
alter @vdn1[acmag] = 0.5
alter @vdp2[acmag] = 0.5
alter @vdn2[acmag] = 0.5
alter @vdp3[acmag] = 0.5
alter @vdn3[acmag] = 0.5
ac dec 40 100 1g
let dmv1 = -(sp1 - sn1) / (gp1 - gn1)
let dmv2 = -(sp2 - sn2) / (gp2 - gn2)
let dmv3 = -(sp3 - sn3) / (gp3 - gn3)
alter @vdp1[acmag] = 0
alter @vdn1[acmag] = 0
alter @vdp2[acmag] = 0
alter @vdn2[acmag] = 0
alter @vdp3[acmag] = 0
alter @vdn3[acmag] = 0
alter @idp1[acmag] = 0.5
alter @idn1[acmag] = 0.5
alter @idp2[acmag] = 0.5
alter @idn2[acmag] = 0.5
alter @idp3[acmag] = 0.5
alter @idn3[acmag] = 0.5
ac dec 40 100 1g
let dmi1 = (vdp1#branch - vdn1#branch) / (1 - vdp1#branch + vdn1#branch)
let dmi2 = (vdp2#branch - vdn2#branch) / (1 - vdp2#branch + vdn2#branch)
let dmi3 = (vdp3#branch - vdn3#branch) / (1 - vdp3#branch + vdn3#branch)
alter @idp1[acmag] = 0
alter @idn1[acmag] = 0
alter @idp2[acmag] = 0
alter @idn2[acmag] = 0
alter @idp3[acmag] = 0
alter @idn3[acmag] = 0

* inject common-mode voltage, then common-mode current, at the DDA gates
alter @vcp1[acmag] = 1
alter @vcn1[acmag] = 1
alter @vcp2[acmag] = 1
alter @vcn2[acmag] = 1
alter @vcp3[acmag] = 1
alter @vcn3[acmag] = 1
ac dec 40 100 1g
let cmv1 = -(op1 + on1) / (dp1 + dn1)
let cmv2 = -(op2 + on2) / (dp2 + dn2)
let cmv3 = -(op3 + on3) / (dp3 + dn3)
alter @vcp1[acmag] = 0
alter @vcn1[acmag] = 0
alter @vcp2[acmag] = 0
alter @vcn2[acmag] = 0
alter @vcp3[acmag] = 0
alter @vcn3[acmag] = 0
alter @icp1[acmag] = 1
alter @icn1[acmag] = 1
alter @icp2[acmag] = 1
alter @icn2[acmag] = 1
alter @icp3[acmag] = 1
alter @icn3[acmag] = 1
ac dec 40 100 1g
let cmi1 = (vcp1#branch + vcn1#branch) / (2 - vcp1#branch - vcn1#branch)
let cmi2 = (vcp2#branch + vcn2#branch) / (2 - vcp2#branch - vcn2#branch)
let cmi3 = (vcp3#branch + vcn3#branch) / (2 - vcp3#branch - vcn3#branch)

* combine the injections into each loop gain, then find its crossover
* The four AC runs above are the plots ac1 to ac4.
let dmmin = 180
let cmmin = 180
foreach loop 1 2
  foreach state 1 2 3
    if $loop = 1
      let tv = ac1.dmv$state
      let ti = ac2.dmi$state
    else
      let tv = ac3.cmv$state
      let ti = ac4.cmi$state
    end
    let tl = (tv * ti - 1) / (tv + ti + 2)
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
