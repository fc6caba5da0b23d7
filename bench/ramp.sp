* Core from power-up: ramp swing and settling

.include ../spice/opamp.spice
.include ../spice/track.spice
.include ../spice/ramp.spice
.include ../spice/comp.spice
.include ../spice/core.spice

* Supplies from zero
vvdd vdd 0 pwl(0 0 2n {vdd})
vvref vrefs 0 pwl(0 0 2n {vref})
rvref vrefs vref 10

* Feedback tap, 8 of 25 equal rppd units as in the DAC string
xrs1 vref fb24 0 rppd w=1u l=3u b=0
xrs2 fb24 fb23 0 rppd w=1u l=3u b=0
xrs3 fb23 fb22 0 rppd w=1u l=3u b=0
xrs4 fb22 fb21 0 rppd w=1u l=3u b=0
xrs5 fb21 fb20 0 rppd w=1u l=3u b=0
xrs6 fb20 fb19 0 rppd w=1u l=3u b=0
xrs7 fb19 fb18 0 rppd w=1u l=3u b=0
xrs8 fb18 fb17 0 rppd w=1u l=3u b=0
xrs9 fb17 fb16 0 rppd w=1u l=3u b=0
xrs10 fb16 fb15 0 rppd w=1u l=3u b=0
xrs11 fb15 fb14 0 rppd w=1u l=3u b=0
xrs12 fb14 fb13 0 rppd w=1u l=3u b=0
xrs13 fb13 fb12 0 rppd w=1u l=3u b=0
xrs14 fb12 fb11 0 rppd w=1u l=3u b=0
xrs15 fb11 fb10 0 rppd w=1u l=3u b=0
xrs16 fb10 fb9 0 rppd w=1u l=3u b=0
xrs17 fb9 vfb 0 rppd w=1u l=3u b=0
xrs18 vfb fb7 0 rppd w=1u l=3u b=0
xrs19 fb7 fb6 0 rppd w=1u l=3u b=0
xrs20 fb6 fb5 0 rppd w=1u l=3u b=0
xrs21 fb5 fb4 0 rppd w=1u l=3u b=0
xrs22 fb4 fb3 0 rppd w=1u l=3u b=0
xrs23 fb3 fb2 0 rppd w=1u l=3u b=0
xrs24 fb2 fb1 0 rppd w=1u l=3u b=0
xrs25 fb1 0 0 rppd w=1u l=3u b=0

* Threshold near mid-window behind the string's output resistance
vdacs vdacs 0 pwl(0 0 2n 0.855)
rdac vdacs vdac 1.2k

* Quadrature clocks, 30 ps edges through 100 ohm, starting after the supply
vck0 c0 0 pulse(0 {vdd} 3n 30p 30p 470p 1n)
vck90 c90 0 pulse(0 {vdd} 3.25n 30p 30p 470p 1n)
vck180 c180 0 pulse(0 {vdd} 3.5n 30p 30p 470p 1n)
vck270 c270 0 pulse(0 {vdd} 3.75n 30p 30p 470p 1n)
rck0 c0 ck0 100
rck90 c90 ck90 100
rck180 c180 ck180 100
rck270 c270 ck270 100

* cksel as the multiplexer makes it, from a bench flip-flop: set 50 ps after ck0 rises, cleared
* 60 ps after cmpout rises, 30 ps edges through 100 ohm. The clear acts on the rising edge of
* cmpout, so a comparator still recovering from the last ramp does not hold cksel low at the
* next ck0 edge. While ck0 is low a high cmpout also clears it, which ends a ramp whose
* comparator was already high at power-up.
aclocks [ck0 cmpout] [ck0_d cmpout_d] threshold
.model threshold adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
aone one high
.model high d_pullup(load=0)
alate ck0_d ck0_late clockdelay
.model clockdelay d_buffer(rise_delay=20p fall_delay=20p)
aclockn ck0_d ck0_n invert
adelay cmpout_d cmpout_late edgewidth
.model edgewidth d_buffer(rise_delay=100p fall_delay=100p)
adelayn cmpout_late cmpout_late_n invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aedge [cmpout_d cmpout_late_n] edge gate
alevel [cmpout_d ck0_n] level gate
.model gate d_and(rise_delay=1p fall_delay=1p)
aclear [edge level] clear clearpath
.model clearpath d_or(rise_delay=60p fall_delay=1p)
aselect one ck0_late NULL clear select_d NULL selectflop
.model selectflop d_dff(clk_delay=30p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
adrive [select_d] [select] drive
.model drive dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
ecksel cs 0 select 0 {vdd}
rcksel cs cksel 100

xcore ck0 ck90 ck180 ck270 cksel vdac vfb vref cmpout lclk vdd 0 core

* Loads: multiplexer input on cmpout, logic clock input on lclk
ccmp cmpout 0 10f
clclk lclk 0 10f

.save v(xcore.ramp) v(cmpout) v(cksel) v(vdac) v(vdd) i(vvdd) i(vvref)
.tran 10p 400n

.control
run

* Per-cycle slope between 0.945 V and 0.765 V, inside the comparison window
let ncyc = 396
let slope = vector(ncyc)
let tstart = vector(ncyc)
let k = 0
while k < ncyc
  let tk = 3.0e-9 + k*1e-9
  let tk1 = tk + 0.6e-9
  let th = -1
  let tl = -1
  meas tran th when v(xcore.ramp)=0.945 fall=1 td=$&tk
  meas tran tl when v(xcore.ramp)=0.765 fall=1 td=$&tk
  if (th > tk) & (tl > th) & (tl < tk1)
    let slope[k] = 0.18/(tl - th)
  end
  let tstart[k] = tk
  let k = k + 1
end

* Final slope over the last eight ramps, one switched-capacitor period
let final = mean(slope[ncyc-8,ncyc-1])
let swing = final*250e-12*1e3

* Settling: the end of the last cycle whose slope is more than 1 % off
let last = -1
let k = 0
while k < ncyc
  if abs(slope[k]/final - 1) > 0.01
    let last = k
  end
  let k = k + 1
end
let settle = (tstart[last] + 1e-9 - 1.8e-9)*1e9

* Comparator delay at the threshold, last eight ramps, over those that fired
let half = 0.5*v(vdd)[length(v(vdd))-1]
let dsum = 0
let nd = 0
let k = ncyc - 8
while k < ncyc
  let tk = tstart[k]
  let tx = -1
  let tc = -1
  meas tran tx when v(xcore.ramp)=v(vdac) fall=1 td=$&tk
  meas tran tc when v(cmpout)=$&half rise=1 td=$&tk
  if (tx > tk) & (tc > tx) & (tc < tk + 1.5e-9)
    let dsum = dsum + tc - tx
    let nd = nd + 1
  end
  let k = k + 1
end
echo comparator_fired = $&nd
if nd > 0
  let delay = dsum/nd*1e12
  echo comp_delay_ps = $&delay
end

* Ramp start: cksel rising to RAMP at 0.952 VREF. Reset: cksel falling to the last time RAMP
* is more than 1 mV from the level it starts the next ramp from. Both over eight ramps that
* have a next one.
let tsum = 0
let rsum = 0
let nt = 0
let k = ncyc - 9
while k < ncyc - 1
  let tk = tstart[k]
  let trise = -1
  let t952 = -1
  let tfall = -1
  let tnext = -1
  let tlow = -1
  let thigh = -1
  meas tran trise when v(cksel)=$&half rise=1 td=$&tk
  meas tran t952 when v(xcore.ramp)=0.952 fall=1 td=$&trise
  meas tran tfall when v(cksel)=$&half fall=1 td=$&trise
  meas tran tnext when v(cksel)=$&half rise=1 td=$&tfall
  if (trise > tk) & (t952 > trise) & (tfall > t952) & (tnext > tfall)
    meas tran vstart find v(xcore.ramp) at=$&tnext
    let below = vstart - 1e-3
    let above = vstart + 1e-3
    meas tran tlow when v(xcore.ramp)=$&below cross=last from=$&tfall to=$&tnext
    meas tran vpeak max v(xcore.ramp) from=$&tlow to=$&tnext
    if vpeak > above
      meas tran thigh when v(xcore.ramp)=$&above cross=last from=$&tlow to=$&tnext
    end
    let tback = tlow
    if thigh > tback
      let tback = thigh
    end
    if tback > tfall
      let tsum = tsum + t952 - trise
      let rsum = rsum + tback - tfall
      let nt = nt + 1
    end
  end
  let k = k + 1
end
echo start_and_reset_cycles = $&nt
if nt > 0
  let t1 = tsum/nt*1e12
  let treset = rsum/nt*1e12
  echo t1_ps = $&t1
  echo reset_ps = $&treset
end

meas tran ivdd avg i(vvdd) from=380n to=396n
meas tran ivref avg i(vvref) from=380n to=396n

echo swing_mv = $&swing
echo settle_ns = $&settle
let slope_mv_ps = final*1e-9
echo slope_mv_per_ps = $&slope_mv_ps
let ivdd_ua = -ivdd*1e6
let ivref_ua = -ivref*1e6
echo vdd_current_ua = $&ivdd_ua
echo vref_current_ua = $&ivref_ua
.endc
.end
