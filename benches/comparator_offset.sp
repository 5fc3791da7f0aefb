Comparator offset from an input staircase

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

* step the differential input from -20 mV by 0.2 mV each clock at 0.5 V common mode
* the step comes in the low phase, through 100 kOhm and 150 fF as from the OTA
Bstep step 0 v = -0.02 + 0.0002*floor(time/{tclk} + 0.25)
Ep sp 0 vol='0.5 + v(step)/2'
En sn 0 vol='0.5 - v(step)/2'
Rp sp inp 100k
Rn sn inn 100k
XCp inp vss cap_cmim w=9.95u l=9.95u
XCn inn vss cap_cmim w=9.95u l=9.95u

* the comparator with its modulator loads
Xcmp inp inn clk bit bitb vdd vss comparator
Xsel bit p2d selp selpb seln selnb vdd vss dacsel
Xbit bit bitl vdd vss inverter
Xbitb bitb bitbl vdd vss inverter

.control
set num_threads=1
save clk bit step
let tstop = 201*tclk
tran 0.1n $&tstop 0 20n
let h = 0.5*v(clk)[length(time)-1]

* find the first decision of 1 and the last decision of 0, read in the low phase
let first = 1
let last = -1
let k = 0
while k < 200
  let tk = (k + 1.05)*tclk
  meas tran b find v(bit) at=$&tk > /dev/null
  meas tran s find v(step) at=$&tk > /dev/null
  if b > h
    if first > 0.5
      let first = s
    end
  else
    let last = s
  end
  let k = k + 1
end
let trip_mv = 1000*(first + last)/2
echo "first 1 at $&first V, last 0 at $&last V of differential input"
echo "trip_mv = $&trip_mv"
.endc
.end
