* Two ramp channels on the tracking block: slopes, compliance, reset and VREF

.include ../spice/opamp.spice
.include ../spice/track.spice
.include ../spice/ramp.spice

.param tcomp = {vdd < 1.1 ? 400e-12 : (vdd > 1.3 ? 170e-12 : 250e-12)}

vvdd vdd 0 {vdd}
vvddr vddr 0 {vdd}
vvref vrefs 0 {vref}
rvref vrefs vref 10
vmeas vref vref_ramp 0

* VREF load and decoupling of the DAC
xcref vref 0 cap_cmim w=36u l=36u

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
xcfb vfb 0 cap_cmim w=26u l=26u

* Quadrature clocks, 30 ps edges through 100 ohm
vck0 c0 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
vck90 c90 0 pulse(0 {vdd} 1.25n 30p 30p 470p 1n)
vck180 c180 0 pulse(0 {vdd} 1.5n 30p 30p 470p 1n)
vck270 c270 0 pulse(0 {vdd} 1.75n 30p 30p 470p 1n)
rck0 c0 ck0 100
rck90 c90 ck90 100
rck180 c180 ck180 100
rck270 c270 ck270 100

* Loop started from the levels it settles to at tt
.ic v(xtrack.sc)=0.32 v(xtrack.held)=0.32 v(xtrack.sample)=0.32 v(xtrack.xbias.sensef)=0.32
+ v(xtrack.xbias.pg)={vdd-0.757} v(xtrack.xbias.pgf)={vdd-0.757}

xtrack ck0 ck90 ck180 ck270 vfb vref nbias ncasc ncomp idelay lclk vdd 0 track
xramp start_a start_b nbias ncasc vref_ramp ramp_a ramp_b vddr 0 ramp

* Loads of the other track outputs
xcomp_bias ncomp ncomp 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdelay idelay idelay 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
clclk lclk 0 10f

* Taps as fractions of VREF: 0.952 for code 0, 0.758 for code 31
* A tap changes only while its channel idles.
vka ka 0 pwl(0 0.952 16.6n 0.952 16.65n 0.758 28.6n 0.758 28.65n 0.952 44.6n 0.952 44.65n 0.758)
vkb kb 0 pwl(0 0.952 17.6n 0.952 17.65n 0.758 41.6n 0.758 41.65n 0.952 45.6n 0.952 45.65n 0.758)
btap_a tap_a 0 v=v(vref)*v(ka)
btap_b tap_b 0 v=v(vref)*v(kb)

* Comparator input pairs, 50 uA tails
xqa1 qa1 ramp_a qta 0 sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqa2 qa2 tap_a qta 0 sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
iqa qta 0 50u
rqa1 vdd qa1 4k
rqa2 vdd qa2 4k
xqb1 qb1 ramp_b qtb 0 sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqb2 qb2 tap_b qtb 0 sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
iqb qtb 0 50u
rqb1 vdd qb1 4k
rqb2 vdd qb2 4k
cwa ramp_a 0 3f
cwb ramp_b 0 3f

* Comparator and multiplexer stand-ins
* A start is set by its go pulse and cleared 80 ps after its comparator fires, a fixed
* delay after the ramp passes the tap.
vgo_a go_a 0 pwl(0 0
+ 5.096n 0 5.101n 1 5.121n 1 5.126n 0
+ 7.096n 0 7.101n 1 7.121n 1 7.126n 0
+ 9.096n 0 9.101n 1 9.121n 1 9.126n 0
+ 11.096n 0 11.101n 1 11.121n 1 11.126n 0
+ 13.096n 0 13.101n 1 13.121n 1 13.126n 0
+ 15.096n 0 15.101n 1 15.121n 1 15.126n 0
+ 17.096n 0 17.101n 1 17.121n 1 17.126n 0
+ 19.096n 0 19.101n 1 19.121n 1 19.126n 0
+ 21.096n 0 21.101n 1 21.121n 1 21.126n 0
+ 23.096n 0 23.101n 1 23.121n 1 23.126n 0
+ 25.096n 0 25.101n 1 25.121n 1 25.126n 0
+ 27.096n 0 27.101n 1 27.121n 1 27.126n 0
+ 29.096n 0 29.101n 1 29.121n 1 29.126n 0
+ 31.096n 0 31.101n 1 31.121n 1 31.126n 0
+ 33.096n 0 33.101n 1 33.121n 1 33.126n 0
+ 35.096n 0 35.101n 1 35.121n 1 35.126n 0
+ 37.096n 0 37.101n 1 37.121n 1 37.126n 0
+ 39.096n 0 39.101n 1 39.121n 1 39.126n 0
+ 41.346n 0 41.351n 1 41.371n 1 41.376n 0
+ 43.346n 0 43.351n 1 43.371n 1 43.376n 0
+ 45.096n 0 45.101n 1 45.121n 1 45.126n 0
+ 47.096n 0 47.101n 1 47.121n 1 47.126n 0)
vgo_b go_b 0 pwl(0 0
+ 6.096n 0 6.101n 1 6.121n 1 6.126n 0
+ 8.096n 0 8.101n 1 8.121n 1 8.126n 0
+ 10.096n 0 10.101n 1 10.121n 1 10.126n 0
+ 12.096n 0 12.101n 1 12.121n 1 12.126n 0
+ 14.096n 0 14.101n 1 14.121n 1 14.126n 0
+ 16.096n 0 16.101n 1 16.121n 1 16.126n 0
+ 18.096n 0 18.101n 1 18.121n 1 18.126n 0
+ 20.096n 0 20.101n 1 20.121n 1 20.126n 0
+ 22.096n 0 22.101n 1 22.121n 1 22.126n 0
+ 24.096n 0 24.101n 1 24.121n 1 24.126n 0
+ 26.096n 0 26.101n 1 26.121n 1 26.126n 0
+ 28.096n 0 28.101n 1 28.121n 1 28.126n 0
+ 30.096n 0 30.101n 1 30.121n 1 30.126n 0
+ 32.096n 0 32.101n 1 32.121n 1 32.126n 0
+ 34.096n 0 34.101n 1 34.121n 1 34.126n 0
+ 36.096n 0 36.101n 1 36.121n 1 36.126n 0
+ 38.096n 0 38.101n 1 38.121n 1 38.126n 0
+ 40.096n 0 40.101n 1 40.121n 1 40.126n 0
+ 42.346n 0 42.351n 1 42.371n 1 42.376n 0
+ 44.346n 0 44.351n 1 44.371n 1 44.376n 0
+ 46.096n 0 46.101n 1 46.121n 1 46.126n 0
+ 48.096n 0 48.101n 1 48.121n 1 48.126n 0)
bdiff_a below_a 0 v=v(tap_a)-v(ramp_a)
bdiff_b below_b 0 v=v(tap_b)-v(ramp_b)
ain [go_a go_b below_a below_b] [go_a_d go_b_d below_a_d below_b_d] detect
.model detect adc_bridge(in_low=-1e-4 in_high=1e-4 rise_delay=1e-12 fall_delay=1e-12)
afire_a below_a_d fire_a comparator
afire_b below_b_d fire_b comparator
.model comparator d_buffer(rise_delay={tcomp} fall_delay=1e-12)
aclear_a fire_a clear_a clearing
aclear_b fire_b clear_b clearing
.model clearing d_buffer(rise_delay=80e-12 fall_delay=1e-12)
aone one high
.model high d_pullup(load=0)
arun_a one go_a_d NULL clear_a run_a NULL runflop
arun_b one go_b_d NULL clear_b run_b NULL runflop
.model runflop d_dff(clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
adrive [run_a run_b] [run_an run_bn] drive
.model drive dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
estart_a sa 0 run_an 0 {vdd}
estart_b sb 0 run_bn 0 {vdd}
rstart_a sa start_a 100
rstart_b sb start_b 100
cstart_a start_a 0 5f
cstart_b start_b 0 5f

.save v(ramp_a) v(ramp_b) v(start_a) v(start_b) v(tap_a) v(tap_b) v(vref) v(nbias) v(ncasc)
+ v(xramp.sink_a) v(xramp.sink_b) v(xramp.cas_a) v(xramp.cas_b) v(xramp.pool_a) v(xramp.pool_b)
+ v(vdd) i(vvddr) i(vmeas) i(vvref)
.tran 1p 49.5n 0 5p

.control
run
let half = 0.5*v(vdd)[0]
let tdc_a = 26.9e-9
let tdc_b = 27.9e-9

* Loop settled: the sink gate line over the measured part
meas tran nbias_early avg v(nbias) from=12n to=20n
meas tran nbias_late avg v(nbias) from=41n to=49n
let nbias_drift_mv = (nbias_late - nbias_early)*1e3
echo nbias_drift_mv = $&nbias_drift_mv

* Slopes on the last tap-31 ramps of both channels
meas tran vs_ab avg v(vref) from=25n to=29n
let s1 = 0.985*vs_ab
let s2 = 0.955*vs_ab
let s3 = 0.94*vs_ab
let s4 = 0.76*vs_ab
foreach ch a b
  let tdc = tdc_$ch
  meas tran t1 when v(ramp_$ch)=$&s1 fall=1 td=$&tdc
  meas tran t2 when v(ramp_$ch)=$&s2 fall=1 td=$&tdc
  meas tran t3 when v(ramp_$ch)=$&s3 fall=1 td=$&tdc
  meas tran t4 when v(ramp_$ch)=$&s4 fall=1 td=$&tdc
  let top = (s1-s2)*1e3/((t2-t1)*1e12)
  let window = (s3-s4)*1e3/((t4-t3)*1e12)
  let t5 = t3 + 250e-12
  meas tran v3 find v(ramp_$ch) at=$&t3
  meas tran v5 find v(ramp_$ch) at=$&t5
  let swing = (v3 - v5)*1e3
  echo slope_top_$ch = $&top
  echo slope_window_$ch = $&window
  echo swing_mv_$ch = $&swing

* Compliance at the start's fall after the tap-31 ramp, and the slope just before it
  meas tran tf when v(start_$ch)=$&half fall=1 td=$&tdc
  meas tran node find v(ramp_$ch) at=$&tf
  meas tran drain find v(xramp.sink_$ch) at=$&tf
  meas tran source find v(xramp.cas_$ch) at=$&tf
  let te1 = tf - 150e-12
  let te2 = tf - 50e-12
  meas tran ve1 find v(ramp_$ch) at=$&te1
  meas tran ve2 find v(ramp_$ch) at=$&te2
  let late = (ve1 - ve2)*1e3/100
  let late_ratio = late/window
  echo end_node_$ch = $&node
  echo end_sink_drain_$ch = $&drain
  echo end_cascode_source_$ch = $&source
  echo end_slope_ratio_$ch = $&late_ratio
end

* Capacitor against VREF at each start from 13 ns on, and VREF at every start and crossing
* against its average over the 4 ns around it. Each pass takes the channel that starts first
* after the listed time.
let worst_cap = 0
let worst_vref = 0
foreach ts 12.9 13.9 14.9 15.9 16.9 17.9 18.9 19.9 20.9 21.9 22.9 23.9 24.9 25.9 26.9 27.9 28.9 29.9 30.9 31.9 32.9 33.9 34.9 35.9 36.9 37.9 38.9 39.9 41.2 42.2 43.2 44.2 44.9 45.9 46.9
  let tsd = $ts*1e-9
  meas tran tsa when v(start_a)=$&half rise=1 td=$&tsd
  meas tran tsb when v(start_b)=$&half rise=1 td=$&tsd
  let on_a = tsa lt tsb
  let tst = on_a*tsa + (1 - on_a)*tsb
  meas tran capa find v(ramp_a) at=$&tst
  meas tran capb find v(ramp_b) at=$&tst
  meas tran ref find v(vref) at=$&tst
  let from = tst - 2e-9
  let to = tst + 2e-9
  meas tran settled avg v(vref) from=$&from to=$&to
  meas tran tca when v(ramp_a)=v(tap_a) fall=1 td=$&tst
  meas tran tcb when v(ramp_b)=v(tap_b) fall=1 td=$&tst
  let tcr = on_a*tca + (1 - on_a)*tcb
  meas tran refc find v(vref) at=$&tcr
  let cap_mv = (on_a*capa + (1 - on_a)*capb - ref)*1e3
  let start_dev = (ref - settled)*1e3
  let cross_dev = (refc - settled)*1e3
  let worst_cap = max(worst_cap, abs(cap_mv))
  let worst_vref = max(worst_vref, max(abs(start_dev), abs(cross_dev)))
  echo start after $ts ns on A $&on_a cap_minus_vref_mv $&cap_mv vref_at_start_mv $&start_dev vref_at_crossing_mv $&cross_dev
  if $ts eq 14.9
    echo cap_after_code0_a_mv = $&cap_mv
  end
  if $ts eq 15.9
    echo cap_after_code0_b_mv = $&cap_mv
  end
  if $ts eq 26.9
    echo cap_after_code31_a_mv = $&cap_mv
  end
  if $ts eq 27.9
    echo cap_after_code31_b_mv = $&cap_mv
  end
  if $ts eq 38.9
    echo cap_after_code0_other31_a_mv = $&cap_mv
  end
  if $ts eq 39.9
    echo cap_after_code31_other0_b_mv = $&cap_mv
  end
  if $ts eq 41.2
    echo cap_step_up_a_mv = $&cap_mv
  end
  if $ts eq 44.9
    echo cap_step_back_a_mv = $&cap_mv
  end
end
echo cap_worst_mv = $&worst_cap
echo vref_worst_mv = $&worst_vref

* Currents of the ramp block alone: both sinks through RAMPB before the first start, then
* both channels at code 0 and at code 31
meas tran vdd_idle avg i(vvddr) from=3n to=4.9n
let sinks_ua = -vdd_idle*1e6
echo sinks_ua = $&sinks_ua
meas tran vdd_code0 avg i(vvddr) from=13n to=17n
meas tran vdd_code31 avg i(vvddr) from=25n to=29n
meas tran vref_code0 avg i(vmeas) from=13n to=17n
meas tran vref_code31 avg i(vmeas) from=25n to=29n
let vdd_code0_ua = -vdd_code0*1e6
let vdd_code31_ua = -vdd_code31*1e6
let vref_code0_ua = vref_code0*1e6
let vref_code31_ua = vref_code31*1e6
echo vdd_code0_ua = $&vdd_code0_ua
echo vdd_code31_ua = $&vdd_code31_ua
echo vref_code0_ua = $&vref_code0_ua
echo vref_code31_ua = $&vref_code31_ua
rusage time
.endc
.end
