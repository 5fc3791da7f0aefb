Comparator check

.param tclk={range > 0.5 ? 976.5625n : 15.625u}
.csparam tclk={tclk}

* supply the first comparator on its own source to read its current
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vss vss 0 0
Vrange range 0 {range*vdd}

* drive clk like the clock generator's p1, 1 ns edges
Vclk clksrc 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clksrc clk 1k

* hold +-1 mV at 0.5, 0.4 and 0.6 V and +-0.3 V at 0.5 V through 10 MOhm and 150 fF, as from the OTA
Vp1 sp1 0 0.5005
Vn1 sn1 0 0.4995
Vp2 sp2 0 0.4995
Vn2 sn2 0 0.5005
Vp3 sp3 0 0.4005
Vn3 sn3 0 0.3995
Vp4 sp4 0 0.3995
Vn4 sn4 0 0.4005
Vp5 sp5 0 0.6005
Vn5 sn5 0 0.5995
Vp6 sp6 0 0.5995
Vn6 sn6 0 0.6005
Vp7 sp7 0 0.65
Vn7 sn7 0 0.35
Vp8 sp8 0 0.35
Vn8 sn8 0 0.65

* flip the sign of +-1 mV at 0.5 and 0.4 V and of +-0.3 V every clock, during the low phase
* these sources go through 100 kOhm so that the input settles within the half period
Vp9 sp9 0 pulse(0.5005 0.4995 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vn9 sn9 0 pulse(0.4995 0.5005 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vp10 sp10 0 pulse(0.4005 0.3995 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vn10 sn10 0 pulse(0.3995 0.4005 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vp11 sp11 0 pulse(0.65 0.35 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vn11 sn11 0 pulse(0.35 0.65 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})

Rp1 sp1 inp1 10meg
Rn1 sn1 inn1 10meg
Rp2 sp2 inp2 10meg
Rn2 sn2 inn2 10meg
Rp3 sp3 inp3 10meg
Rn3 sn3 inn3 10meg
Rp4 sp4 inp4 10meg
Rn4 sn4 inn4 10meg
Rp5 sp5 inp5 10meg
Rn5 sn5 inn5 10meg
Rp6 sp6 inp6 10meg
Rn6 sn6 inn6 10meg
Rp7 sp7 inp7 10meg
Rn7 sn7 inn7 10meg
Rp8 sp8 inp8 10meg
Rn8 sn8 inn8 10meg
Rp9 sp9 inp9 100k
Rn9 sn9 inn9 100k
Rp10 sp10 inp10 100k
Rn10 sn10 inn10 100k
Rp11 sp11 inp11 100k
Rn11 sn11 inn11 100k

XCp1 inp1 vss cap_cmim w=9.95u l=9.95u
XCn1 inn1 vss cap_cmim w=9.95u l=9.95u
XCp2 inp2 vss cap_cmim w=9.95u l=9.95u
XCn2 inn2 vss cap_cmim w=9.95u l=9.95u
XCp3 inp3 vss cap_cmim w=9.95u l=9.95u
XCn3 inn3 vss cap_cmim w=9.95u l=9.95u
XCp4 inp4 vss cap_cmim w=9.95u l=9.95u
XCn4 inn4 vss cap_cmim w=9.95u l=9.95u
XCp5 inp5 vss cap_cmim w=9.95u l=9.95u
XCn5 inn5 vss cap_cmim w=9.95u l=9.95u
XCp6 inp6 vss cap_cmim w=9.95u l=9.95u
XCn6 inn6 vss cap_cmim w=9.95u l=9.95u
XCp7 inp7 vss cap_cmim w=9.95u l=9.95u
XCn7 inn7 vss cap_cmim w=9.95u l=9.95u
XCp8 inp8 vss cap_cmim w=9.95u l=9.95u
XCn8 inn8 vss cap_cmim w=9.95u l=9.95u
XCp9 inp9 vss cap_cmim w=9.95u l=9.95u
XCn9 inn9 vss cap_cmim w=9.95u l=9.95u
XCp10 inp10 vss cap_cmim w=9.95u l=9.95u
XCn10 inn10 vss cap_cmim w=9.95u l=9.95u
XCp11 inp11 vss cap_cmim w=9.95u l=9.95u
XCn11 inn11 vss cap_cmim w=9.95u l=9.95u

Xc1 inp1 inn1 clk bit1 bitb1 vddc vss comparator
Xc2 inp2 inn2 clk bit2 bitb2 vdd vss comparator
Xc3 inp3 inn3 clk bit3 bitb3 vdd vss comparator
Xc4 inp4 inn4 clk bit4 bitb4 vdd vss comparator
Xc5 inp5 inn5 clk bit5 bitb5 vdd vss comparator
Xc6 inp6 inn6 clk bit6 bitb6 vdd vss comparator
Xc7 inp7 inn7 clk bit7 bitb7 vdd vss comparator
Xc8 inp8 inn8 clk bit8 bitb8 vdd vss comparator
Xc9 inp9 inn9 clk bit9 bitb9 vdd vss comparator
Xc10 inp10 inn10 clk bit10 bitb10 vdd vss comparator
Xc11 inp11 inn11 clk bit11 bitb11 vdd vss comparator

* load bit like the feedback select and the decimator, bitb with one gate
Vp2d p2dsrc 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rp2d p2dsrc p2d 1k
Xs1 bit1 p2d selp1 selpb1 seln1 selnb1 vddc vss dacsel
Xs9 bit9 p2d selp9 selpb9 seln9 selnb9 vdd vss dacsel
Xd1 bit1 bitd1 vddc vss inverter
Xd2 bit2 bitd2 vdd vss inverter
Xd3 bit3 bitd3 vdd vss inverter
Xd4 bit4 bitd4 vdd vss inverter
Xd5 bit5 bitd5 vdd vss inverter
Xd6 bit6 bitd6 vdd vss inverter
Xd7 bit7 bitd7 vdd vss inverter
Xd8 bit8 bitd8 vdd vss inverter
Xd9 bit9 bitd9 vdd vss inverter
Xd10 bit10 bitd10 vdd vss inverter
Xd11 bit11 bitd11 vdd vss inverter
Xe2 bit2 bite2 vdd vss inverter
Xe3 bit3 bite3 vdd vss inverter
Xe4 bit4 bite4 vdd vss inverter
Xe5 bit5 bite5 vdd vss inverter
Xe6 bit6 bite6 vdd vss inverter
Xe7 bit7 bite7 vdd vss inverter
Xe8 bit8 bite8 vdd vss inverter
Xe10 bit10 bite10 vdd vss inverter
Xe11 bit11 bite11 vdd vss inverter
Xb1 bitb1 bitbl1 vddc vss inverter
Xb2 bitb2 bitbl2 vdd vss inverter
Xb3 bitb3 bitbl3 vdd vss inverter
Xb4 bitb4 bitbl4 vdd vss inverter
Xb5 bitb5 bitbl5 vdd vss inverter
Xb6 bitb6 bitbl6 vdd vss inverter
Xb7 bitb7 bitbl7 vdd vss inverter
Xb8 bitb8 bitbl8 vdd vss inverter
Xb9 bitb9 bitbl9 vdd vss inverter
Xb10 bitb10 bitbl10 vdd vss inverter
Xb11 bitb11 bitbl11 vdd vss inverter

.control
set num_threads=1
save vddc clk i(vddc) inp1 inn1 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11
let tstop = 4.5*tclk
let tmax = tclk/100
tran 0.1n $&tstop 0 $&tmax
let h = 0.5*v(vddc)[0]

* count wrong bits at the end of each high and low phase
* cases 1 to 8 hold one sign, cases 9 to 11 flip it every clock starting positive
let failures = 0
let n = 0
foreach k 0 1 2 3
  foreach frac 0.95 1.45
    let tk = ($k + $frac)*tclk
    let flip = $k % 2
    foreach c 1 2 3 4 5 6 7 8 9 10 11
      meas tran b find v(bit$c) at=$&tk > /dev/null
      let want = ($c eq 1) | ($c eq 3) | ($c eq 5) | ($c eq 7)
      if $c gt 8
        let want = (flip eq 0)
      end
      let failures = failures + ((b gt h) ne want)
      let n = n + 1
    end
  end
end
echo "comparator samples checked: $&n"

* time clk rise to bit for the flipping cases, decisions 1 to 3
let delay = 0
foreach k 1 2 3
  let ts = ($k + 0.4)*tclk
  meas tran tc when v(clk)=$&h rise=1 td=$&ts > /dev/null
  foreach c 9 10 11
    let tb = 1
    meas tran tb when v(bit$c)=$&h cross=1 td=$&ts > /dev/null
    let delay = max(delay, tb - tc)
  end
end
let delay_ns = 1e9*delay
print failures delay_ns

* report kickback at the 10 MOhm inputs of case 1 as the worst excursion
let kickdiff = (v(inp1) - v(inn1)) - 1m
let kickcm = (v(inp1) + v(inn1))/2 - 0.5
let t0 = 0.4*tclk
let akd = abs(kickdiff)
let akc = abs(kickcm)
meas tran kd max akd from=$&t0 to=$&tstop > /dev/null
meas tran kc max akc from=$&t0 to=$&tstop > /dev/null
let kick_diff_mv = 1e3*kd
let kick_cm_mv = 1e3*kc
print kick_diff_mv kick_cm_mv

* report one comparator's supply over a full clock
let t0 = 2.45*tclk
let t1 = 3.45*tclk
meas tran icmp avg i(vddc) from=$&t0 to=$&t1 > /dev/null
let comparator_energy_fj = -1e15*icmp*v(vddc)[0]*tclk
print comparator_energy_fj
.endc
.end
