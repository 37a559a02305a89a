"""loop_ref: loop gain of the two self-biased loops that bias the converter (command bench).

    signoff sim signoff/atalaia.toml loop_ref --corner tt

1. bias's constant-gm reference: MR1 (diode) -> MR2 with RS -> MP5 (diode) -> MP4 -> MR1; broken at
   MR2's gate (NA).
2. xy_follower's constant-overdrive cell: MO -> PO (diode) -> PR -> MR (diode) -> MO; broken at MO's gate (GO).
Both are positive-feedback loops with a stable zero-current state removed by a start-up path: the working
point is stable when the loop gain stays below one at every frequency (no unity crossing, so there is
no phase margin to read); their margin is how far below one the gain's peak stays.

The loop-broken copies are made here from the netlist that signoff passes ($SIGNOFF_NETLIST) with
tools/break_loop.py (the double-injection probe of the general feedback theorem), so they follow the
schematics; the deck is written to $SIGNOFF_DIR and run there.
Figures: ref_t0_db, ref_tpk_db (the reference's loop gain at 10 Hz and its peak over 10 Hz-1 GHz),
ref_ph0_deg (its phase at 10 Hz: 180 deg for a positive-feedback loop, in the loop benches' sign, where
negative feedback reads 0), ovd_t0_db, ovd_tpk_db, ovd_ph0_deg (the
constant-overdrive cell), t_peak_db (the larger of the two peaks: the row's figure), and the operating
point: ref_i_ua (MR1's current), ovd_i_ua (MO's current).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def env(name):
    val = os.environ.get(name)
    if not val:
        sys.exit(f"loop_ref: {name} is not set (run by signoff)")
    return val


def broken(netlist: str, cell: str, net: str, dev: str, out: str) -> str:
    res = subprocess.run([sys.executable, str(ROOT / "tools/break_loop.py"), netlist, cell, net, dev, out],
                         capture_output=True, text=True)
    if res.returncode != 0:
        sys.exit(f"loop_ref: break_loop failed: {res.stderr.strip()}")
    return res.stdout


DECK = """loop_ref: loop gain of the constant-gm reference and of the constant-overdrive cell
.include {header}
.include {netlist}
{copies}
.param lb_v=0 lb_i=0 lb_s=-1
Vdd vdd0 0 {{vdd}}
Rdd vdd0 vdd 1
* 1: the reference, loop broken; IB outputs and ISTR into diodes as in bias_block
Ib1 0 ib1 5u
Xb1 ib1 vcm1 ia1 ib1s ic1 istr1 vdd 0 bias_lb
Xl1 ia1 ia1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl2 ib1s ib1s 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl3 ic1 ic1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl4 istr1 istr1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2: trim_string and xy_follower with the cell's loop broken, fed by a whole bias; code 0; the quads by the stand-ins of
* follower_block (the quads' device, 62 fingers a node, gate at VCM, drain at a buffered copy of VCM) and 9.5 pF
* a node
Ib2 0 ib2 5u
Xb2 ib2 vcm2 ia2 ib2s ic2 istr2 vdd 0 bias
Xl5 ia2 ia2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl6 ib2s ib2s 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl7 ic2 ic2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xs2 0 0 0 0 0 0 yg2 vcm2 istr2 vdd 0 trim_string
Xd2 0 yg2 x2 y2 vcm2 vdd 0 xy_follower_lbo
Eq vq2 0 vcm2 0 1
XMQX vq2 vcm2 x2 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=133.3 nf=62 ad=19.36 as=20.10 pd=169.17 ps=175.62
XMQY vq2 vcm2 y2 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=133.3 nf=62 ad=19.36 as=20.10 pd=169.17 ps=175.62
CX x2 0 9.5p
CY y2 0 9.5p
.control
set num_threads=1
op
let ref_i_ua = @m.xb1.xmr1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let ovd_i_ua = @m.xd2.xmo.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
echo "ref_i_ua = $&ref_i_ua"
echo "ovd_i_ua = $&ovd_i_ua"
alterparam lb_v = 1
alterparam lb_i = 0
reset
ac dec 40 10 1g
set lbp1 = $curplot
let v1r = v(xb1.na__lb)
let i1r = i(v.xb1.vlb)
let v1o = v(xd2.go__lb)
let i1o = i(v.xd2.vlb)
alterparam lb_v = 0
alterparam lb_i = 1
reset
ac dec 40 10 1g
let tr = -1/(1 - 1/(2*({{$lbp1}}.i1r*v(xb1.na__lb) - {{$lbp1}}.v1r*i(v.xb1.vlb)) + {{$lbp1}}.v1r + i(v.xb1.vlb)))
let to = -1/(1 - 1/(2*({{$lbp1}}.i1o*v(xd2.go__lb) - {{$lbp1}}.v1o*i(v.xd2.vlb)) + {{$lbp1}}.v1o + i(v.xd2.vlb)))
let mr = abs(tr)
let mo = abs(to)
let ref_t0_db = db(mr[0])
let ref_tpk_db = db(vecmax(mr))
let ref_ph0_deg = 180/pi*cph(tr[0])
let ovd_t0_db = db(mo[0])
let ovd_tpk_db = db(vecmax(mo))
let ovd_ph0_deg = 180/pi*cph(to[0])
let t_peak_db = ref_tpk_db
if ovd_tpk_db > t_peak_db
  let t_peak_db = ovd_tpk_db
end
echo "ref_t0_db = $&ref_t0_db"
echo "ref_tpk_db = $&ref_tpk_db"
echo "ref_ph0_deg = $&ref_ph0_deg"
echo "ovd_t0_db = $&ovd_t0_db"
echo "ovd_tpk_db = $&ovd_tpk_db"
echo "ovd_ph0_deg = $&ovd_ph0_deg"
echo "t_peak_db = $&t_peak_db"
.endc
.end
"""


def main():
    workdir = Path(env("SIGNOFF_DIR"))
    netlist = env("SIGNOFF_NETLIST")
    copies = broken(netlist, "bias", "NA", "XMR2", "bias_lb") + broken(netlist, "xy_follower", "GO", "XMO",
                                                                        "xy_follower_lbo")
    (workdir / "loop_ref_copies.spice").write_text(copies)
    deck = DECK.format(header=env("SIGNOFF_HEADER"), netlist=netlist,
                       copies=f".include {workdir / 'loop_ref_copies.spice'}")
    path = workdir / "loop_ref.sp"
    path.write_text(deck)
    res = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    (workdir / "loop_ref.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or re.search(r"^Error|fatal error|simulation\(s\) aborted", res.stdout + res.stderr,
                                        flags=re.M | re.I):
        sys.exit(f"loop_ref: ngspice failed (see {workdir / 'loop_ref.log'})")
    figs = [ln for ln in res.stdout.splitlines() if re.match(r"^[a-z0-9_]+ = \S+$", ln.strip())]
    if len(figs) < 9:
        sys.exit(f"loop_ref: {len(figs)} figures printed, 9 expected (see {workdir / 'loop_ref.log'})")
    print("\n".join(f.strip() for f in figs))


if __name__ == "__main__":
    main()
