"""Kit symbols, stubs and net labels for the blocks' schematic generators, which type out xschem files."""

import sys

inst, wires, texts = [], [], []
labels = [0]


def lab(x, y, net, left=False):
    labels[0] += 1
    inst.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {0 if left else 1} {{name=l{labels[0]} sig_type=std_logic lab={net}}}")


def wire(x1, y1, x2, y2, net):
    if (x2, y2) < (x1, y1):
        x1, y1, x2, y2 = x2, y2, x1, y1
    wires.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={net}}}")


def stub(px, py, ex, ey, net, left=False, label=True):
    wire(px, py, ex, ey, net)
    if label:
        lab(ex, ey, net, left)


def mos(kind, name, x, y, d, g, s, b, w, l, nf):
    inst.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x:g} {y:g} 0 0 {{name={name}\nW={w}\nL={l}\nnf={nf}\nmult=1\n"
                f"model={kind}_01v8\nspiceprefix=X\n}}")
    top, bot = (d, s) if kind == "nfet" else (s, d)
    stub(x - 20, y, x - 40, y, g, left=True)
    stub(x + 20, y - 30, x + 20, y - 50, top)
    stub(x + 20, y + 30, x + 20, y + 50, bot)
    stub(x + 20, y, x + 120, y, b)


def res(name, x, y, a, c, b, w, l, top=True, bot=True):
    # flipped upside down: first pin (M) on top
    inst.append(f"C {{sky130_fd_pr/res_xhigh_po.sym}} {x:g} {y:g} 2 1 {{name={name}\nW={w}\nL={l}\n"
                f"model=res_xhigh_po\nspiceprefix=X\nmult=1}}")
    stub(x, y - 30, x, y - 50, a, label=top)
    stub(x, y + 30, x, y + 50, c, label=bot)
    stub(x - 20, y, x - 40, y, b, left=True)


def chain(names, x, y, nets, b, w, l, rows=9):
    # a long chain folds into columns, which meet through the labels
    for i, n in enumerate(names):
        res(n, x + i // rows * 240, y + i % rows * 100, nets[i], nets[i + 1], b, w, l, top=(i % rows == 0))


def cap(name, x, y, a, c, w, l):
    inst.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x:g} {y:g} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
    stub(x, y - 30, x, y - 50, a)
    stub(x, y + 30, x, y + 50, c)


def title(s, x, y):
    texts.append(f"T {{{s}}} {x:g} {y:g} 0 0 0.6 0.6 {{}}")


def pins(names):
    # in the order of the subckt line
    title("pins", -760, -200)
    for i, (sym, n) in enumerate(names):
        inst.append(f"C {{{sym}.sym}} -700 {i * 40 - 120:g} 0 0 {{name=p{i + 1} lab={n}}}")


def write(default):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out += texts + wires + inst
    open(sys.argv[1] if len(sys.argv) > 1 else default, "w").write("\n".join(out) + "\n")
