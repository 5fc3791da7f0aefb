Comparator decisions at 1 mV

.include $ROOT/circuits/inverter.spice
.include $ROOT/circuits/dacsel.spice

.param tclk=976.5625n
.csparam tclk={tclk}

Vdd vdd 0 {vdd}
Vss vss 0 0

* drive clk like the clock generator's p1 in the fast range, 1 ns edges
Vclk clksrc 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clksrc clk 1k
Vp2d p2dsrc 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rp2d p2dsrc p2d 1k

* hold +-1 mV at 0.5, 0.4 and 0.6 V through 10 MOhm and 150 fF, as from the OTA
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

* flip the sign every clock during the low phase, starting positive
* these sources go through 100 kOhm so that the input settles within the half period
Vp7 sp7 0 pulse(0.5005 0.4995 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vn7 sn7 0 pulse(0.4995 0.5005 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vp8 sp8 0 pulse(0.4005 0.3995 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vn8 sn8 0 pulse(0.3995 0.4005 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vp9 sp9 0 pulse(0.6005 0.5995 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vn9 sn9 0 pulse(0.5995 0.6005 {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})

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
Rp7 sp7 inp7 100k
Rn7 sn7 inn7 100k
Rp8 sp8 inp8 100k
Rn8 sn8 inn8 100k
Rp9 sp9 inp9 100k
Rn9 sn9 inn9 100k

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

Xc1 inp1 inn1 clk bit1 bitb1 vdd vss comparator
Xc2 inp2 inn2 clk bit2 bitb2 vdd vss comparator
Xc3 inp3 inn3 clk bit3 bitb3 vdd vss comparator
Xc4 inp4 inn4 clk bit4 bitb4 vdd vss comparator
Xc5 inp5 inn5 clk bit5 bitb5 vdd vss comparator
Xc6 inp6 inn6 clk bit6 bitb6 vdd vss comparator
Xc7 inp7 inn7 clk bit7 bitb7 vdd vss comparator
Xc8 inp8 inn8 clk bit8 bitb8 vdd vss comparator
Xc9 inp9 inn9 clk bit9 bitb9 vdd vss comparator

* load bit with the feedback select and the decimator's input, bitb with one gate
Xs1 bit1 p2d selp1 selpb1 seln1 selnb1 vdd vss dacsel
Xs2 bit2 p2d selp2 selpb2 seln2 selnb2 vdd vss dacsel
Xs3 bit3 p2d selp3 selpb3 seln3 selnb3 vdd vss dacsel
Xs4 bit4 p2d selp4 selpb4 seln4 selnb4 vdd vss dacsel
Xs5 bit5 p2d selp5 selpb5 seln5 selnb5 vdd vss dacsel
Xs6 bit6 p2d selp6 selpb6 seln6 selnb6 vdd vss dacsel
Xs7 bit7 p2d selp7 selpb7 seln7 selnb7 vdd vss dacsel
Xs8 bit8 p2d selp8 selpb8 seln8 selnb8 vdd vss dacsel
Xs9 bit9 p2d selp9 selpb9 seln9 selnb9 vdd vss dacsel
Xd1 bit1 bitd1 vdd vss inverter
Xd2 bit2 bitd2 vdd vss inverter
Xd3 bit3 bitd3 vdd vss inverter
Xd4 bit4 bitd4 vdd vss inverter
Xd5 bit5 bitd5 vdd vss inverter
Xd6 bit6 bitd6 vdd vss inverter
Xd7 bit7 bitd7 vdd vss inverter
Xd8 bit8 bitd8 vdd vss inverter
Xd9 bit9 bitd9 vdd vss inverter
Xb1 bitb1 bitbl1 vdd vss inverter
Xb2 bitb2 bitbl2 vdd vss inverter
Xb3 bitb3 bitbl3 vdd vss inverter
Xb4 bitb4 bitbl4 vdd vss inverter
Xb5 bitb5 bitbl5 vdd vss inverter
Xb6 bitb6 bitbl6 vdd vss inverter
Xb7 bitb7 bitbl7 vdd vss inverter
Xb8 bitb8 bitbl8 vdd vss inverter
Xb9 bitb9 bitbl9 vdd vss inverter

.control
set num_threads=1
save vdd clk bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9
let tstop = 4.5*tclk
let tmax = tclk/100
tran 0.1n $&tstop 0 $&tmax
let h = 0.5*v(vdd)[0]

* count wrong bits at the end of each high and low phase
let failures = 0
let n = 0
foreach k 0 1 2 3
  foreach frac 0.95 1.45
    let tk = ($k + $frac)*tclk
    let flip = $k % 2
    foreach c 1 2 3 4 5 6 7 8 9
      meas tran b find v(bit$c) at=$&tk > /dev/null
      let want = ($c eq 1) | ($c eq 3) | ($c eq 5)
      if $c gt 6
        let want = (flip eq 0)
      end
      let failures = failures + ((b gt h) ne want)
      let n = n + 1
    end
  end
end
echo "decisions checked: $&n"

print failures
.endc
.end
