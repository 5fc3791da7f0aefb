Transmission gate check

* power the bench
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrange range 0 {range*vdd}

* measure on-resistance at 0.4, 0.5, 0.55 (near its peak) and 0.8 V with 10 mV across
Vclose close 0 {vdd}
Vcloseb closeb 0 0
Vr1a r1s 0 0.40
Rr1a r1s r1a 1k
Xr1 r1a r1b close closeb vdd vss tgate
Vr1m r1b r1t 0
Vr1b r1t 0 0.39
Vr2a r2s 0 0.50
Rr2a r2s r2a 1k
Xr2 r2a r2b close closeb vdd vss tgate
Vr2m r2b r2t 0
Vr2b r2t 0 0.49
Vr3a r3s 0 0.55
Rr3a r3s r3a 1k
Xr3 r3a r3b close closeb vdd vss tgate
Vr3m r3b r3t 0
Vr3b r3t 0 0.54
Vr4a r4s 0 0.80
Rr4a r4s r4a 1k
Xr4 r4a r4b close closeb vdd vss tgate
Vr4m r4b r4t 0
Vr4b r4t 0 0.79

* measure off leakage with 0.1 V across at the bottom and top of the span
Voff hold 0 0
Voffb holdb 0 {vdd}
Vl1a l1a 0 0.40
Xl1 l1a l1b hold holdb vdd vss tgate
Vl1m l1b l1t 0
Vl1b l1t 0 0.50
Vl2a l2a 0 0.80
Xl2 l2a l2b hold holdb vdd vss tgate
Vl2m l2b l2t 0
Vl2b l2t 0 0.70

* settle 200 fF from the far level, preset until 5 ns, closed at 10 ns through 1 kOhm
Vpre preset 0 pulse({vdd} 0 4n 1n 1n 1 2)
Vpreb presetb 0 pulse(0 {vdd} 4n 1n 1n 1 2)
Vgate gate 0 pulse(0 {vdd} 10n 1n 1n 1 2)
Vgateb gateb 0 pulse({vdd} 0 10n 1n 1n 1 2)
Vs1 s1s 0 0.80
Rs1 s1s s1a 1k
Xs1 s1a s1b gate gateb vdd vss tgate
Vp1 p1s 0 0.40
Rp1 p1s p1a 1k
Xp1 p1a s1b preset presetb vdd vss tgate
XCs1 s1b vss cap_cmim w=11.1u l=11.1u
Vs2 s2s 0 0.40
Rs2 s2s s2a 1k
Xs2 s2a s2b gate gateb vdd vss tgate
Vp2 p2s 0 0.80
Rp2 p2s p2a 1k
Xp2 p2a s2b preset presetb vdd vss tgate
XCs2 s2b vss cap_cmim w=11.1u l=11.1u
Vs3 s3s 0 0.55
Rs3 s3s s3a 1k
Xs3 s3a s3b gate gateb vdd vss tgate
Xp3 p2a s3b preset presetb vdd vss tgate
XCs3 s3b vss cap_cmim w=11.1u l=11.1u

.control
set num_threads=1

* report on-resistance and leakage
op
let ron_0p4_kohm = (v(r1a)-v(r1b))/i(vr1m)/1e3
let ron_0p5_kohm = (v(r2a)-v(r2b))/i(vr2m)/1e3
let ron_0p55_kohm = (v(r3a)-v(r3b))/i(vr3m)/1e3
let ron_0p8_kohm = (v(r4a)-v(r4b))/i(vr4m)/1e3
let leak_0p4_pa = abs(i(vl1m))*1e12
let leak_0p8_pa = abs(i(vl2m))*1e12
print ron_0p4_kohm ron_0p5_kohm ron_0p55_kohm ron_0p8_kohm
print leak_0p4_pa leak_0p8_pa

* report the settling error 100 ns after the gate closes
tran 0.1n 111n
let last = length(time) - 1
let e1 = abs(v(s1b)[last] - v(s1a)[last])/0.4
let e2 = abs(v(s2b)[last] - v(s2a)[last])/0.4
let e3 = abs(v(s3b)[last] - v(s3a)[last])/0.25
let settle_ppm = 1e6*max(max(e1, e2), e3)
print settle_ppm
.endc
.end
