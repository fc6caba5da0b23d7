* Tracking-loop gain by injection at the opamp input

.include ../spice/opamp.spice
.include ../spice/track.spice

vvdd vdd 0 {vdd}
vvref vrefs 0 {vref}
rvref vrefs vref 10

* Feedback tap, 8 of 25 equal rppd units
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

* Switched-capacitor branch at this corner
* The real tracking block runs with its clocks, its switched node held at V_FB and its
* regulated sources turned off, so the current of vhold is what C_BIAS (units, replica and
* trim) draws when switched at f/8. The two sources reach inside the block on purpose; they
* stand in for the loop, in this bench only.
vck0 c0 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
vck90 c90 0 pulse(0 {vdd} 1.25n 30p 30p 470p 1n)
vck180 c180 0 pulse(0 {vdd} 1.5n 30p 30p 470p 1n)
vck270 c270 0 pulse(0 {vdd} 1.75n 30p 30p 470p 1n)
rck0 c0 ck0 100
rck90 c90 ck90 100
rck180 c180 ck180 100
rck270 c270 ck270 100
xtrack ck0 ck90 ck180 ck270 vfb vref tnbias tncasc tncomp tidelay lclk vdd 0 track
vhold xtrack.sc vfbheld 0
ehold vfbheld 0 vfb 0 1
vsources xtrack.xbias.pg vdd 0
xtsink1 tsink tnbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtsink2 tsink tnbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtsink3 tsink tnbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtsink4 tsink tnbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtsink5 tsink tnbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vtsink tsink 0 0.25
xttail ttail tncomp 0 0 sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xttail2 ttail tncomp 0 0 sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
vttail ttail 0 0.3
xtdelay tidelay tidelay 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
clclk lclk 0 10f

* Averaged loop
* rsc stands in for the switched C_BIAS, the usual small-signal model of a switched-capacitor
* resistor, in this bench only. Its value is set from the run above before the AC analysis.
rsc sc 0 6k

* Sample and hold
* The opamp takes the switched node's level once a switching period and holds it, which the
* averaged loop sees as a delay of half the period. An ideal buffer and delay line stand in
* for it, in this bench only.
ebuffer scb 0 sc 0 1
tzoh scb 0 scd 0 z0=1k td=4n
rzoh scd 0 1k

* Loop break at the opamp input: the inductor closes the loop at DC only, the capacitor injects
lbreak scd sense 1T
cinject sense inject 1
vinject inject 0 dc 0 ac 1

xbias sense sc vfb nbias ncasc ncomp idelay vdd 0 track_bias

* Ramp sink, comparator tail and delay-line diode as loads on the bias lines
xsink1 sink nbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsink2 sink nbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsink3 sink nbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsink4 sink nbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsink5 sink nbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vsink sink 0 0.25
xtail tail ncomp 0 0 sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtail2 tail ncomp 0 0 sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xdecouple ncomp 0 cap_cmim w=8u l=8u
vtail tail 0 0.3
xdelay idelay idelay 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
* The inductor and capacitor of the loop break are set aside during the transient
alter lbreak = 1e-12
alter cinject = 1e-15
tran 10p 40n 0 50p
meas tran vsc avg v(vfb) from=24n to=40n
meas tran isc avg i(vhold) from=24n to=40n
meas tran isc_early avg i(vhold) from=16n to=24n
let ravg = -vsc/isc
let ravg_kohm = ravg/1e3
let drift = abs(isc/isc_early - 1)*100
echo sc_resistance_kohm = $&ravg_kohm
echo sc_current_drift_pct = $&drift
alter rsc = $&ravg
alter lbreak = 1e12
alter cinject = 1
ac dec 40 1k 1g
let loopgain = -v(scd)/v(sense)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
let dc_gain = gain_db[0]
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover
let pm = 180 + phase_at_crossover
let fc_mhz = crossover/1e6
echo pm_deg = $&pm
echo crossover_mhz = $&fc_mhz
echo loop_dc_gain_db = $&dc_gain
.endc
.end
