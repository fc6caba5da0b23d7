* On-time generator with its calibration logic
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
* The supply ramps up from zero, holds at vcal through calibration, and may then move to vmove.
Vdd vdd 0 pwl(0 0 2n {vcal} {tmove} {vcal} {tmove+3n} {vmove})

* Clocks and reset, inverted at the source because each driver inverts
Vck0 s0 0 pulse({vtop} 0 1.2n 30p 30p 470p 1n)
Vck90 s90 0 pulse({vtop} 0 1.45n 30p 30p 470p 1n)
Vck180 s180 0 pulse({vtop} 0 1.7n 30p 30p 470p 1n)
Vck270 s270 0 pulse({vtop} 0 1.95n 30p 30p 470p 1n)
Vcmp scmp 0 pulse({vtop} 0 1.5n 30p 30p 470p 1n)
Vlclk slclk 0 pulse({vtop} 0 1.28n 30p 30p 1.97n 4n)
Vrst srst 0 pwl(0 {vtop} 3n {vtop} 3.05n 0)
xd0 s0 ck0 vdd 0 bench_driver
xd90 s90 ck90 vdd 0 bench_driver
xd180 s180 ck180 vdd 0 bench_driver
xd270 s270 ck270 vdd 0 bench_driver
xdcmp scmp cmpgated vdd 0 bench_driver
xdlclk slclk lclk vdd 0 bench_driver
xdrst srst rst_n vdd 0 bench_driver

* Device under test
xon cmpgated ck0 ck90 ck180 ck270 trim4 trim3 trim2 trim1 trim0 half cal out pd vdd 0 ontime
xcal lclk rst_n pd trim4 trim3 trim2 trim1 trim0 half cal done vdd 0 sar_cal
Cout out 0 20f

.control
save v(out) v(done) v(rst_n) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xon.linein) v(xon.divd)
let failed = 0
let vsup = 0
let run = 1

* Run 1 calibrates at the corner supply and the later runs at 1.20 V and 1.08 V. Each moves to
* 1.32 V at 53 ns, after the first duty window, and is measured again 10 ns after the move.
foreach start corner 1.20 1.08
  if run gt 1
    if vsup eq $start
      let run = run + 1
      continue
    end
    alterparam vcal = $start
  end
  alterparam tmove = 53n
  alterparam vmove = 1.32
  reset
  tran 10p 84n
  if run eq 1
    meas tran vsup find v(vdd) at=30n
  end
  let vcal = -1
  meas tran vcal find v(vdd) at=30n
  let vh = vcal/2
  let trel = -1
  let tdone = -1
  meas tran trel when v(rst_n)=$&vh rise=1
  meas tran tdone when v(done)=$&vh rise=1
  if trel lt 0 or tdone lt 0 or tdone gt 38n
    echo error: calibration at $start did not finish before the supply move
    let failed = 1
    let run = run + 1
    continue
  end

  if run eq 1
    let done_cycles = (tdone - trel)/1n
    echo done_cycles = "$&done_cycles"

    * Final code
    let code = 0
    let weight = 16
    foreach bit trim4 trim3 trim2 trim1 trim0
      let level = -1
      meas tran level find v($bit) at=38n
      let code = code + weight*(level gt vh)
      let weight = weight/2
    end
    echo trim_code = "$&code"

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
        let tfrom = 66n
        let level = 0.66
      end
      let hi = 0
      let bad = 0
      let rfirst = -1
      let rlast = -1
      meas tran rfirst when v(out)=$&level rise=1 td=$&tfrom
      meas tran rlast when v(out)=$&level rise=17 td=$&tfrom
      let k = 1
      while k le 16
        let rr = -1
        let ff = -1
        meas tran rr when v(out)=$&level rise=$&k td=$&tfrom
        meas tran ff when v(out)=$&level fall=1 td=$&rr
        if rr lt 0 or ff lt 0
          let bad = 1
        end
        let hi = hi + ff - rr
        let k = k + 1
      end
      if rfirst lt 0 or rlast lt 0 or bad gt 0
        echo error: OUT edges missing in window $window of the run from $start
        let failed = 1
      else
        let duty = 100*hi/(rlast - rfirst)
        if $window eq 1
          echo duty_pct = "$&duty"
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
