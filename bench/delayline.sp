* On-time delay line in calibration, carrying ck0, at every trim code
.include ../spice/ontime.spice

.param code=0
.param vtop={max(vdd, 1.32)}
.csparam level={vdd/2}

* Bench clock driver: a CMOS inverter on the supply under test behind 50 ohm
.subckt bench_driver in pin vsup vss
Xn drive in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp drive in vsup vsup sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
R1 drive pin 50
.ends bench_driver

* Supplies, the clock drivers on their own
Vdd vdd 0 {vdd}
Vclk vclk 0 {vdd}

* Tracked current
* The loop's current is C_BIAS*V_FB*f/8 with V_FB a fixed share of VREF, so only the MIM density
* moves it between corners. The source takes the kit's density from the corner's capacitor model.
Iid 0 idelay {12u*cap_carea/1.5e-15}

* Trim from the code, half on as during the search
Vtrim4 trim4 0 {vdd*floor(code/16)}
Vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vhalf half 0 0
Vcal cal 0 {vdd}

* Clocks, inverted at the source because each driver inverts
Vck0 s0 0 pulse({vtop} 0 1.2n 30p 30p 470p 1n)
Vck90 s90 0 pulse({vtop} 0 1.45n 30p 30p 470p 1n)
Vck180 s180 0 pulse({vtop} 0 1.7n 30p 30p 470p 1n)
Vck270 s270 0 pulse({vtop} 0 1.95n 30p 30p 470p 1n)
Vcmp scmp 0 pulse({vtop} 0 1.5n 30p 30p 470p 1n)
xd0 s0 ck0 vclk 0 bench_driver
xd90 s90 ck90 vclk 0 bench_driver
xd180 s180 ck180 vclk 0 bench_driver
xd270 s270 ck270 vclk 0 bench_driver
xdcmp scmp cmpgated vclk 0 bench_driver

* Device under test
xon cmpgated ck0 ck90 ck180 ck270 trim4 trim3 trim2 trim1 trim0 half cal idelay out pd vdd 0 ontime
Cout out 0 20f

.control
save v(xon.linein) v(xon.divd) i(Vdd)
let delay_rise = vector(32)*0 - 1
let delay_fall = vector(32)*0 - 1
let supply = vector(32)*0

* Each code runs once, on demand, and is measured on the third ck0 cycle
let wanted = vector(11)*0 - 1
let wanted[0] = 0
let wanted[1] = 8
let wanted[2] = 16
let wanted[3] = 24
let wanted[4] = 31
let below = 0
let weight = 16
let pass = 0
while pass lt 11
  * passes 5 to 9 search the bits MSB first as sar_cal does, pass 10 takes the code above
  if pass ge 5 and pass lt 10
    let wanted[pass] = below + weight
  end
  if pass eq 10
    let wanted[pass] = min(below + 1, 31)
  end
  let c = wanted[pass]
  if delay_rise[c] lt 0
    alterparam code = $&c
    reset
    tran 5p 5.3n 0 5p
    let tin = -1
    let tout = -1
    let fin = -1
    let fout = -1
    let iavg = 0
    meas tran tin when v(xon.linein)=$&level rise=1 td=3.1n
    meas tran tout when v(xon.divd)=$&level rise=1 td=$&tin
    meas tran fin when v(xon.linein)=$&level fall=1 td=3.1n
    meas tran fout when v(xon.divd)=$&level fall=1 td=$&fin
    meas tran iavg avg i(Vdd) from=2.6n to=4.6n
    if tin lt 0 or tout lt 0 or fin lt 0 or fout lt 0
      echo error: line edges missing at code $&c
      let delay_rise[c] = 1e4
      let delay_fall[c] = 1e4
    else
      let delay_rise[c] = (tout - tin)/1p
      let delay_fall[c] = (fout - fin)/1p
    end
    let supply[c] = -iavg/1u
  end
  if pass ge 5 and pass lt 10
    if delay_rise[c] lt 500
      let below = c
    end
    let weight = weight/2
  end
  let pass = pass + 1
end

foreach k 0 8 16 24 31
  let r = delay_rise[$k]
  let f = delay_fall[$k]
  echo rise_$k = "$&r"
  echo fall_$k = "$&f"
end

* The search's code is the last below T/2 on the rising delay, which the arbiter compares. The
* step is taken from there to the code above, and the nearest of the two is reported.
let above = min(below + 1, 31)
let nearest = below
if abs(delay_rise[above] - 500) lt abs(delay_rise[below] - 500)
  let nearest = above
end
let step = delay_rise[above] - delay_rise[below]
let delay_nearest = delay_rise[nearest]
let current_ua = supply[nearest]
echo code_search = "$&below"
echo code_nearest = "$&nearest"
echo delay_nearest = "$&delay_nearest"
echo step_ps = "$&step"
echo current_ua = "$&current_ua"
.endc
.end
