* On-time generator with its calibration logic, fed from the tracking loop
.include ../spice/opamp.spice
.include ../spice/track.spice
.include ../spice/ontime.spice
.include ../spice/sar_cal.spice

.param vcal={vdd} vmove={vdd} tmove=1u
.param vtop={max(vdd, 1.32)}

* Bench clock driver: a CMOS inverter on the supply under test behind 50 ohm
.subckt bench_driver in pin vsup vss
Xn drive in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp drive in vsup vsup sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
R1 drive pin 50
.ends bench_driver

* Supplies
* The supply starts at vcal, holds through calibration, and may then move to vmove. Start-up
* from zero is the ramp bench's case.
Vdd vdd 0 pwl(0 {vcal} {tmove} {vcal} {tmove+3n} {vmove})
Vref vrefs 0 {vref}
Rref vrefs vref 10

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

* Clocks and reset, inverted at the source because each driver inverts
Vck0 s0 0 pulse({vtop} 0 1.2n 30p 30p 470p 1n)
Vck90 s90 0 pulse({vtop} 0 1.45n 30p 30p 470p 1n)
Vck180 s180 0 pulse({vtop} 0 1.7n 30p 30p 470p 1n)
Vck270 s270 0 pulse({vtop} 0 1.95n 30p 30p 470p 1n)
Vcmp scmp 0 pulse({vtop} 0 1.5n 30p 30p 470p 1n)
Vrst srst 0 pwl(0 {vtop} 64n {vtop} 64.05n 0)
xd0 s0 ck0 vdd 0 bench_driver
xd90 s90 ck90 vdd 0 bench_driver
xd180 s180 ck180 vdd 0 bench_driver
xd270 s270 ck270 vdd 0 bench_driver
xdcmp scmp cmpgated vdd 0 bench_driver
xdrst srst rst_n vdd 0 bench_driver

* Tracking loop and the core's loads on its outputs
xtrack ck0 ck90 ck180 ck270 vfb vref nbias ncasc ncomp idelay_t lclk vdd 0 track
Vid idelay_t idelay 0
xsink1 sink nbias 0 0 sg13_lv_nmos w=16u l=1.4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsink2 sink nbias 0 0 sg13_lv_nmos w=16u l=1.4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsink3 sink nbias 0 0 sg13_lv_nmos w=16u l=1.4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsink4 sink nbias 0 0 sg13_lv_nmos w=16u l=1.4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsink5 sink nbias 0 0 sg13_lv_nmos w=16u l=1.4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xcasc vref ncasc sink 0 sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xcnbias nbias 0 cap_cmim w=14.1u l=14.1u
xcncasc ncasc 0 cap_cmim w=14.1u l=14.1u
xtail1 tail ncomp 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtail2 tail ncomp 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Vtail tail 0 0.3
xcncomp ncomp 0 cap_cmim w=8u l=8u
Clclk lclk 0 10f

* Loop filter and mirror start at their settled typical values
.ic v(xtrack.sc)=0.35 v(xtrack.held)=0.315 v(xtrack.sample)=0.32 v(xtrack.xbias.sensef)=0.32 v(xtrack.xbias.pg)={vcal-0.713} v(xtrack.xbias.pgf)={vcal-0.713} v(xtrack.xbias.xop.o1)=0.43 v(xtrack.xbias.xop.cz)=0.43

* Device under test
xon cmpgated ck0 ck90 ck180 ck270 trim4 trim3 trim2 trim1 trim0 half cal idelay out pd vdd 0 ontime
xcal lclk rst_n pd trim4 trim3 trim2 trim1 trim0 half cal done vdd 0 sar_cal
Cout out 0 20f

.control
save v(out) v(done) v(rst_n) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xon.linein) v(xon.divd) i(Vid)
let failed = 0
let vsup = 0
let run = 1

* Run 1 calibrates at the corner supply and the later runs at 1.20 V and 1.08 V. Reset is released
* at 64 ns, once the tracking loop has moved from its typed tt levels to the corner's. Each run
* moves to 1.32 V at 116 ns, after the first duty window, and is measured again 10 ns after the
* move.
foreach start corner 1.20 1.08
  if run gt 1
    if vsup eq $start
      let run = run + 1
      continue
    end
    alterparam vcal = $start
  end
  alterparam tmove = 116n
  alterparam vmove = 1.32
  reset
  tran 10p 148n 0 10p
  if run eq 1
    meas tran vsup find v(vdd) at=70n
  end
  let vcal = -1
  meas tran vcal find v(vdd) at=70n
  let vh = vcal/2
  let trel = -1
  let tdone = -1
  meas tran trel when v(rst_n)=$&vh rise=1
  meas tran tdone when v(done)=$&vh rise=1
  if trel lt 0 or tdone lt 0 or tdone gt 102n
    echo error: calibration at $start did not finish before the supply move
    let failed = 1
    let run = run + 1
    continue
  end

  * Tracked current: before the release, and over the calibration against it
  let ibefore = 0
  let iduring = 0
  meas tran ibefore avg i(Vid) from=56n to=64n
  meas tran iduring avg i(Vid) from=$&trel to=$&tdone
  let drift = 100*(iduring - ibefore)/ibefore
  if run eq 1
    let idelay_ua = ibefore/1u
    echo idelay_ua = "$&idelay_ua"
    echo idelay_drift_pct = "$&drift"
  else
    if abs(vcal - 1.2) lt 0.01
      echo idelay_drift_120_pct = "$&drift"
    end
    if abs(vcal - 1.08) lt 0.01
      echo idelay_drift_108_pct = "$&drift"
    end
  end

  if run eq 1
    let done_cycles = (tdone - trel)/1n
    echo done_cycles = "$&done_cycles"

    * Final code
    let code = 0
    let weight = 16
    let tfinal = tdone + 1n
    foreach bit trim4 trim3 trim2 trim1 trim0
      let level = -1
      meas tran level find v($bit) at=$&tfinal
      let code = code + weight*(level gt vh)
      let weight = weight/2
    end
    echo trim_code = "$&code"
    let codes_below = code
    let codes_above = 31 - code
    echo trim_codes_below = "$&codes_below"
    echo trim_codes_above = "$&codes_above"

    * Step from the last two trials, which are one code apart, on the line in cal mode
    let stepfail = 0
    foreach back 5.5n 1.5n
      let tin = -1
      let tout = -1
      let tfrom = tdone - $back
      meas tran tin when v(xon.linein)=$&vh rise=1 td=$&tfrom
      meas tran tout when v(xon.divd)=$&vh rise=1 td=$&tin
      let trial = 0
      let weight = 16
      foreach bit trim4 trim3 trim2 trim1 trim0
        let level = -1
        meas tran level find v($bit) at=$&tin
        let trial = trial + weight*(level gt vh)
        let weight = weight/2
      end
      if tin lt 0 or tout lt 0
        let stepfail = 1
      end
      if $back eq 5.5n
        let delay1 = tout - tin
        let code1 = trial
      else
        let delay2 = tout - tin
        let code2 = trial
      end
    end
    if stepfail gt 0 or abs(code2 - code1) ne 1
      echo error: trial delays for the step not found
      let failed = 1
    else
      let step_ps = (delay2 - delay1)/(code2 - code1)/1p
      echo step_ps = "$&step_ps"
    end
  end

  * Duty over 16 cycles, in window 1 at the calibration supply (run 1 only) and in window 2 after the move
  foreach window 1 2
    let wanted = 1
    if run gt 1
      if $window eq 1
        let wanted = 0
      end
    end
    if wanted eq 1
      if $window eq 1
        let tfrom = tdone + 2n
        let level = vh
      else
        let tfrom = 129n
        let level = 0.66
      end
      let hi = 0
      let bad = 0
      let rfirst = -1
      let rlast = -1
      meas tran rfirst when v(out)=$&level rise=1 td=$&tfrom
      meas tran rlast when v(out)=$&level rise=17 td=$&tfrom
      let alternation = 0
      let previous = rfirst
      let k = 1
      while k le 16
        let rr = -1
        let ff = -1
        let rnext = -1
        meas tran rr when v(out)=$&level rise=$&k td=$&tfrom
        meas tran ff when v(out)=$&level fall=1 td=$&rr
        let knext = k + 1
        meas tran rnext when v(out)=$&level rise=$&knext td=$&tfrom
        if rr lt 0 or ff lt 0 or rnext lt 0
          let bad = 1
        end
        let hi = hi + ff - rr
        * odd intervals less even ones, eight of each
        if k % 2 eq 1
          let alternation = alternation + (rnext - rr)/8
        else
          let alternation = alternation - (rnext - rr)/8
        end
        let k = k + 1
      end
      if rfirst lt 0 or rlast lt 0 or bad gt 0
        echo error: OUT edges missing in window $window of the run from $start
        let failed = 1
      else
        let duty = 100*hi/(rlast - rfirst)
        if $window eq 1
          echo duty_pct = "$&duty"
          let alternation_ps = alternation/1p
          echo alternation_ps = "$&alternation_ps"
        else
          if abs(vcal - 1.2) lt 0.01
            echo duty_132_from_120 = "$&duty"
          end
          if abs(vcal - 1.08) lt 0.01
            echo duty_132_from_108 = "$&duty"
          end
        end
      end
    end
  end
  let run = run + 1
end
.endc
.end
