startup: the whole channel from a supply ramp, from a latched start and from the loops' zero state
* A run whose final output common mode is more than 150 mV from VCM has not left the latched state (about
* 0.5 V away), and its settle is the whole run.
* The reference run starts bias's constant-gm reference and xy_follower's constant-overdrive cell in their
* zero-current state (NB and DO at vdd, NA and GO at 0), which a ramp from 0 V does not test.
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
