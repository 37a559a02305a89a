startup: the whole channel from a supply ramp, and from a latched start, at codes 0 and 63
* Ramp runs: the supply rises from 0 to vdd in 10 us with every node at 0 (uic). Latched runs (second
* review, case 1): the supply is on and the first integrator's nodes start at 0.2 V, the second's (OUTP,
* OUTN) at vdd, the state in which the loads could hold int2 at the rail. Each run lasts 250 us.
* settle = the time after the ramp's end (after 0 for a latched run) when both outputs stay within 5 mV
* of their values at 250 us; a run whose final output common mode is more than 150 mV from VCM has not
* reached the working state (the latched state leaves it about 0.5 V away), and its settle is the whole
* run (250 us). cm_err_mv is judged on its own (row startup_cm, 50 mV).
* Reference run (ref0, code 0): the supply is on and the two self-biased loops start in their zero-current
* state, which a ramp from 0 V does not test (there the PMOS gates start at 0 V, on): bias's constant-gm
* reference with NB (its PMOS gates) at vdd and NA (its NMOS diode) at 0, xy_follower's constant-overdrive
* cell with DO at vdd and GO at 0; every other node at 0. Each start-up path must pull its loop out. The
* run also counts as not started if MR1 or MO ends below 0.1 uA (ref_i_ua, ovd_i_ua: their currents at
* 250 us).
* Figures: settle_us (the worst of the five runs), settle_us_ramp0, settle_us_ramp63,
* settle_us_latch0, settle_us_latch63, settle_us_ref0, ref_i_ua, ovd_i_ua, cm_err_mv (the worst |final
* output CM - VCM|).
.include benches/inc/channel.inc
.include benches/inc/clock_held.inc
.include benches/inc/idle_pins.inc
.include benches/inc/logic_in_reset.inc
.ic v(outp)={v2ic*vdd} v(outn)={v2ic*vdd} v(xdut.v1p)={v1ic} v(xdut.v1n)={v1ic}
.param nbic=0
.ic v(xdut.xbias.nb)={nbic*vdd} v(xdut.xbias.na)=0 v(xdut.xfol.do)={nbic*vdd} v(xdut.xfol.go)=0
.control
set num_threads=1
set worst = 0
set cmworst = 0
foreach kind 0 1 2
  foreach cd 0 63
    if $kind = 2
      if $cd = 63
        continue
      end
    end
    alterparam code = $cd
    alterparam nbic = 0
    if $kind = 0
      set kname = ramp
      alterparam von = 0
      alterparam tramp = 10u
      alterparam v1ic = 0
      alterparam v2ic = 0
      set t0 = 10e-6
    end
    if $kind = 2
      set kname = ref
      alterparam von = 1
      alterparam tramp = 1n
      alterparam v1ic = 0
      alterparam v2ic = 0
      alterparam nbic = 1
      set t0 = 0
    end
    if $kind = 1
      set kname = latch
      alterparam von = 1
      alterparam tramp = 1n
      alterparam v1ic = 0.2
      alterparam v2ic = 1
      set t0 = 0
    end
    reset
    * reset drops the device vectors from the save list: saved again before each run
    save all @m.xdut.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xfol.xmo.msky130_fd_pr__nfet_01v8_lvt[id]
    tran 50n 250u 0 50n uic
    if $kind = 2
      * meas reads the saved vectors; a let on @...[id] reads only the device's present value, a scalar
      meas tran irw find @m.xdut.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[id] at=249u
      meas tran iow find @m.xdut.xfol.xmo.msky130_fd_pr__nfet_01v8_lvt[id] at=249u
      let iref = irw * 1e6
      let iovd = iow * 1e6
      set iref = $&iref
      set iovd = $&iovd
      echo "ref_i_ua = $iref"
      echo "ovd_i_ua = $iovd"
    end
    linearize v(outp) v(outn) v(xdut.vcm)
    let np = length(time)
    let ix = vector(np)
    let vp = v(outp)
    let vn = v(outn)
    let vpf = vp[np - 1]
    let vnf = vn[np - 1]
    let bad = (abs(vp - vpf) gt 0.005) | (abs(vn - vnf) gt 0.005)
    let last = vecmax(bad * ix)
    let ts = (time[last] - $t0) * 1e6
    let vcmw = v(xdut.vcm)
    let cme = abs((vpf + vnf) / 2 - vcmw[np - 1]) * 1e3
    if cme > 150
      let ts = 250
    end
    if $kind = 2
      if $iref < 0.1
        let ts = 250
      end
      if $iovd < 0.1
        let ts = 250
      end
    end
    if ts < 0
      let ts = 0
    end
    echo "settle_us_$kname$cd = $&ts"
    if ts > $worst
      set worst = $&ts
    end
    if cme > $cmworst
      set cmworst = $&cme
    end
  end
end
echo "settle_us = $worst"
echo "cm_err_mv = $cmworst"
.endc
.end
