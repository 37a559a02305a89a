"""Write xschem/trim_string.sch: the n+ diffusion string, its current mirrors and the 6-to-64 one-hot tap
select into YG.

    python3 tools/gen_trim_string.py > xschem/trim_string.sch

The schematic is too regular to draw by hand (about 2,400 components, most of them the tap decoder), so
it is typed out here: every device with its size and the reason for it, placed on a grid (ten a row),
each terminal named by a lab_pin. The string's res_generic_nd segments come from tools/size_string.py
as SPICE lines in a code block. Edit this script, never the schematic, and run it again.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import size_string  # noqa: E402

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
COMMAND = "python3 tools/gen_trim_string.py > xschem/trim_string.sch"


class Sheet:
    """Devices on a grid of ten a row; one lab_pin a terminal."""

    def __init__(self):
        self.lines = []
        self.n = 0        # devices placed
        self.lab = 0      # lab_pin names

    def pos(self):
        col, row = self.n % 10, self.n // 10
        self.n += 1
        return 360 * col, 300 + 220 * row

    def pin(self, x, y, net):
        self.lab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.lab} sig_type=std_logic lab={net}}}")

    def note(self, x, y, text, size=0.18):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, model, name, d, g, s, b, L, W, nf, note=None):
        x, y = self.pos()
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} "
                          f"mult=1 {JUNCTIONS} model={model} spiceprefix=X}}")
        top, bot = (d, s) if model.startswith("nfet") else (s, d)
        self.pin(x + 20, y - 30, top)
        self.pin(x - 20, y, g)
        self.pin(x + 20, y + 30, bot)
        self.pin(x + 20, y, b)
        if note:
            self.note(x + 40, y + 40, note)

    def cap(self, name, a, b, W, L, note=None):
        x, y = self.pos()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={W} L={L} MF=1 spiceprefix=X}}")
        self.pin(x, y - 30, a)
        self.pin(x, y + 30, b)
        if note:
            self.note(x + 40, y + 40, note)

    def res(self, name, a, b, L, note=None):
        x, y = self.pos()
        self.lines.append(f"C {{sky130_fd_pr/res_high_po_1p41.sym}} {x} {y} 0 0 {{name={name} L={L} "
                          f"model=res_high_po_1p41 spiceprefix=X mult=1}}")
        self.pin(x, y - 30, a)
        self.pin(x, y + 30, b)
        self.pin(x - 20, y, "VSS")
        if note:
            self.note(x + 40, y + 40, note)


def nfet(sh, *a, **k):
    sh.mos("nfet_01v8", *a, **k)


def pfet(sh, *a, **k):
    sh.mos("pfet_01v8", *a, **k)


def nlvt(sh, *a, **k):
    sh.mos("nfet_01v8_lvt", *a, **k)


def plvt(sh, *a, **k):
    sh.mos("pfet_01v8_lvt", *a, **k)


def mirrors(sh):
    """The string's current mirrors: ISTR in, sunk at the string's bottom, sourced into VCM at its top."""
    nfet(sh, "MD", "ISTR", "ISTR", "VSS", "VSS", 4, 1, 1,
         "ISTR diode (about 1.73 uA at tt from bias), L=4 for matching to MB/MPD")
    nfet(sh, "MB", "TAP63", "ISTR", "VSS", "VSS", 4, 1, 1, "string sink, 1:1 (drain at VCM - 0.31 V)")
    nfet(sh, "MPD", "PB", "ISTR", "VSS", "VSS", 4, 1, 1, "1:1 into the PMOS diode")
    plvt(sh, "PD", "PB", "PB", "VDD", "VDD", 4, 2, 1,
         "PMOS diode, lvt: VSG about 0.6 V leaves headroom at 1.62 V")
    plvt(sh, "PTOP", "VCM", "PB", "VDD", "VDD", 4, 2, 1,
         "string source into VCM, 1:1 with MB's sink, so the VCM divider carries no string current")


def decoder(sh):
    """T5..T0 -> one-hot SN0..SN63 (low = selected) -> the tap switches into YG."""
    for b in range(6):
        pfet(sh, f"MI{b}p", f"TB{b}", f"T{b}", "VDD", "VDD", 0.15, 0.5, 1,
             "input inverter: complement for the predecode" if b == 0 else None)
        nfet(sh, f"MI{b}n", f"TB{b}", f"T{b}", "VSS", "VSS", 0.15, 0.5, 1)
    for grp, (pre, bits) in enumerate((("A", (0, 1, 2)), ("B", (3, 4, 5)))):
        for i in range(8):
            ins = [f"T{bit}" if (i >> n) & 1 else f"TB{bit}" for n, bit in enumerate(bits)]
            nand = f"{pre}N{i}"
            for n, g in enumerate(ins):
                pfet(sh, f"M{pre}N{i}p{n}", nand, g, "VDD", "VDD", 0.15, 0.5, 1,
                     f"predecode {pre}{i}" if n == 0 else None)
            mid = [f"M{pre}N{i}_m0", f"M{pre}N{i}_m1"]
            nfet(sh, f"M{pre}N{i}n0", mid[0], ins[0], "VSS", "VSS", 0.15, 1.5, 1, "series stack, W x inputs")
            nfet(sh, f"M{pre}N{i}n1", mid[1], ins[1], mid[0], "VSS", 0.15, 1.5, 1)
            nfet(sh, f"M{pre}N{i}n2", nand, ins[2], mid[1], "VSS", 0.15, 1.5, 1)
            pfet(sh, f"M{pre}I{i}p", f"{pre}{i}", nand, "VDD", "VDD", 0.15, 0.5, 1)
            nfet(sh, f"M{pre}I{i}n", f"{pre}{i}", nand, "VSS", "VSS", 0.15, 0.5, 1)
    for k in range(64):
        i, j = k % 8, k // 8
        sn = f"SN{k}"
        pfet(sh, f"MS{k}p0", sn, f"A{i}", "VDD", "VDD", 0.15, 0.5, 1, "one-hot select of tap k" if k == 0 else None)
        pfet(sh, f"MS{k}p1", sn, f"B{j}", "VDD", "VDD", 0.15, 0.5, 1)
        nfet(sh, f"MS{k}n0", f"MS{k}_m0", f"A{i}", "VSS", "VSS", 0.15, 1.0, 1,
             "series stack, W x inputs" if k == 0 else None)
        nfet(sh, f"MS{k}n1", sn, f"B{j}", f"MS{k}_m0", "VSS", 0.15, 1.0, 1)
        plvt(sh, f"SW{k}", "YG", sn, f"TAP{k}", "VDD", 0.35, 0.55, 1,
             "tap switch, lvt: VSG = Vtap ~0.8-1.1 V keeps it on at slow; drives a gate only" if k == 0 else None)


def main():
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    pins = [("ipin", f"T{b}") for b in range(6)] + [("opin", "YG"), ("ipin", "VCM"), ("ipin", "ISTR"),
                                                    ("iopin", "VDD"), ("iopin", "VSS")]
    for n, (sym, lab) in enumerate(pins):
        out.append(f"C {{{sym}.sym}} -600 {300 + 40 * n} 0 0 {{name=p{n + 1} lab={lab}}}")
    sh = Sheet()
    sh.note(0, -240, f"Generated: do not edit. Written by `{COMMAND}` (the string by tools/size_string.py).",
            0.22)
    sh.note(0, 0, "trim_string: 64-tap constant-ratio n+ diffusion string from VCM, its current mirrors, one-hot "
            "tap switches into YG (the Y followers' gates)", 0.35)
    sh.note(0, -200, "Vc(code) = VCM - Vtap(code) = ISTR R0 r^code, ISTR from bias's strong-inversion constant-gm "
            "reference: Vc goes as Rstr / (beta RS^2).", 0.22)
    sh.note(0, -280, "String in n+ diffusion (res_generic_nd, W = 1 um, TC1 +1.42e-3/K), RS in bias res_high_po "
            "(+0.51e-3/K): fc ~ Rstr / RS^2 rises 1.42e-3 - 2 x 0.51e-3 = 0.4e-3/K, which offsets the fall of "
            "beta_quads / beta_ref (about 0.4e-3/K).", 0.22)
    sh.note(0, -160, "ISTR -> MD -> MB sinks it at the string bottom; MPD -> PD -> PTOP sources it into VCM at "
            "the top, so the VCM divider carries no string current.", 0.22)
    sh.note(0, -80, "Tap k = 8 j + i: switch SWk (pfet_01v8_lvt) closes when NAND(A_i, B_j) is low; A from "
            "T2..T0, B from T5..T3; the switches feed only YG, a gate in each channel's xy_follower.", 0.22)
    mirrors(sh)
    decoder(sh)
    out += sh.lines
    string = size_string.string_lines(size_string.ISTR, size_string.VC0, size_string.RATIO,
                                        r_switch=size_string.R_SWITCH)
    code = "\n".join(["* res_generic_nd string lines below are generated by tools/size_string.py "
                      "(do not edit by hand)"] + string)
    out.append(f'C {{code_shown.sym}} -1400 300 0 0 {{name=STRING only_toplevel=false value="{code}"}}')
    print("\n".join(out))


if __name__ == "__main__":
    main()
