import sys

# writes xschem/chop.sch: python3 xschem/chop.py xschem/chop.sch
# sizes (w in um)
S = dict(
    tgn=0.42, tgp=0.64,        # word select transmission gates
    muxinvn=0.74, muxinvp=1.12, # complement inverters
    ffn=0.42, ffp=0.42,        # flip-flop forward path and transmission gates
    fbn=0.42, fbp=0.42,        # clocked feedback
    phn=0.74, php=1.12,        # phase flip-flop
    norn=1.48, norp=2.24,      # phase slave nor, drives the swap drivers
    midn=0.74, midp=1.68,
    drvn=2.96, drvp=4.48,      # swap and swap_b drivers
    ckn=0.74, ckp=1.12,
)
S.update({k: float(v) for k, v in (a.split('=') for a in sys.argv[2:])})
target = sys.argv[1]

lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
pins = [('ipin', 'clk'), ('ipin', 'rst_b')] + [('ipin', f'p{i}') for i in range(9)] + [('ipin', f'm{i}') for i in range(9)]
pins += [('opin', f'a{i}') for i in range(9)] + [('opin', f'a_b{i}') for i in range(9)]
pins += [('opin', f'b{i}') for i in range(9)] + [('opin', f'b_b{i}') for i in range(9)]
pins += [('opin', 'swap'), ('opin', 'swap_b'), ('iopin', 'vdd'), ('iopin', 'vss')]
n = [0]
def nid(p):
    n[0] += 1
    return f'{p}{n[0]}'
for k, (kind, lab) in enumerate(pins):
    lines.append(f'C {{{kind}.sym}} -600 {-600 + 20 * k} 0 0 {{name={nid("p")} lab={lab}}}')

count = [0]
def dev(x, y, kind, name, d, g, s, w, comment=None, l=0.13, ng=1):
    count[0] += 1
    b = 'vdd' if kind == 'pmos' else 'vss'
    lines.append(f'C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l:g}u w={w:g}u ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X}}')
    top, bot = (s, d) if kind == 'pmos' else (d, s)
    lines.append(f'C {{lab_pin.sym}} {x + 20} {y - 30} 0 0 {{name={nid("l")} lab={top}}}')
    lines.append(f'C {{lab_pin.sym}} {x + 20} {y + 30} 0 0 {{name={nid("l")} lab={bot}}}')
    lines.append(f'C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name={nid("l")} lab={g}}}')
    lines.append(f'C {{lab_pin.sym}} {x + 20} {y} 0 0 {{name={nid("l")} lab={b}}}')
    if comment:
        lines.append(f'T {{{comment}}} {x + 40} {y - 10} 0 0 0.15 0.15 {{}}')
def text(x, y, t):
    lines.append(f'T {{{t}}} {x} {y} 0 0 0.2 0.2 {{}}')

# clock and reset inverters
x0, y0 = 0, -1500
text(x0, y0 - 80, 'local clock and reset polarities')
dev(x0, y0, 'pmos', 'MPCK', 'clk_b', 'clk', 'vdd', S['ckp'], 'as the kit clock inverter')
dev(x0, y0 + 100, 'nmos', 'MNCK', 'clk_b', 'clk', 'vss', S['ckn'], 'as the kit clock inverter')
dev(x0 + 300, y0, 'pmos', 'MPCKP', 'clk_p', 'clk_b', 'vdd', S['ckp'], 'as the kit clock inverter')
dev(x0 + 300, y0 + 100, 'nmos', 'MNCKP', 'clk_p', 'clk_b', 'vss', S['ckn'], 'as the kit clock inverter')
text(x0, y0 + 180, 'the port clock has 0.5 ns edges, so both gate phases come from sharp inverters to keep the')
text(x0, y0 + 210, 'first stage from racing through while master and slave are both half open')
dev(x0 + 600, y0, 'pmos', 'MPRST', 'rst', 'rst_b', 'vdd', 0.42, 'static, speed does not matter')
dev(x0 + 600, y0 + 100, 'nmos', 'MNRST', 'rst', 'rst_b', 'vss', 0.42, 'static, speed does not matter')

def flop(x, y, tag, d, ck, ckb, big=False):
    # master open while ck is low, slave while ck is high; q is n4, qb is n3
    bn, bp = S['fbn'], S['fbp']
    fn, fp = (S['phn'], S['php']) if big else (S['ffn'], S['ffp'])
    sn, sp = (S['norn'], S['norp']) if big else (fn, fp)
    slave = big
    n1, n2, n3, n4 = f'{tag}_m', f'{tag}_mb', f'{tag}_qb', f'{tag}_q'
    if tag == 'phase':
        n4 = 'swap_raw'
    first = dict(master='minimum, written through a gate', slave='minimum, written through a gate')
    ms = 'drives the wide slave' if big else 'minimum'
    dev(x, y, 'nmos', f'MN{tag.upper()}TM', n1, ckb, d, fn, f'master input gate, {ms}')
    dev(x + 300, y, 'pmos', f'MP{tag.upper()}TM', n1, ck, d, fp, ms)
    dev(x, y + 100, 'pmos', f'MP{tag.upper()}MA', n2, n1, 'vdd', fp, f'master nand, {ms}')
    dev(x + 300, y + 100, 'pmos', f'MP{tag.upper()}MR', n2, 'rst_b', 'vdd', fp, f'reset pull-up, {ms}')
    dev(x, y + 200, 'nmos', f'MN{tag.upper()}MA', n2, n1, f'{tag}_ma', fn, ms)
    dev(x + 300, y + 200, 'nmos', f'MN{tag.upper()}MR', f'{tag}_ma', 'rst_b', 'vss', fn, ms)
    dev(x, y + 300, 'pmos', f'MP{tag.upper()}MF', f'{tag}_mfp', n2, 'vdd', bp, 'feedback, minimum')
    dev(x + 300, y + 300, 'pmos', f'MP{tag.upper()}MG', n1, ckb, f'{tag}_mfp', bp, 'holds while ck is high')
    dev(x, y + 400, 'nmos', f'MN{tag.upper()}MG', n1, ck, f'{tag}_mfn', bn, 'holds while ck is high')
    dev(x + 300, y + 400, 'nmos', f'MN{tag.upper()}MF', f'{tag}_mfn', n2, 'vss', bn, 'feedback, minimum')
    cs = 'sized for the swap drivers' if slave else 'minimum'
    dev(x + 600, y, 'nmos', f'MN{tag.upper()}TS', n3, ck, n2, sn, f'slave input gate, {cs}')
    dev(x + 900, y, 'pmos', f'MP{tag.upper()}TS', n3, ckb, n2, sp, cs)
    dev(x + 600, y + 100, 'pmos', f'MP{tag.upper()}SA', f'{tag}_sa', n3, 'vdd', sp, f'slave nor, {cs}')
    dev(x + 900, y + 100, 'pmos', f'MP{tag.upper()}SR', n4, 'rst', f'{tag}_sa', sp, cs)
    dev(x + 600, y + 200, 'nmos', f'MN{tag.upper()}SA', n4, n3, 'vss', sn, cs)
    dev(x + 900, y + 200, 'nmos', f'MN{tag.upper()}SR', n4, 'rst', 'vss', fn, 'reset pull-down, as the master' if big else 'reset pull-down, minimum')
    dev(x + 600, y + 300, 'pmos', f'MP{tag.upper()}SF', f'{tag}_sfp', n4, 'vdd', bp, 'feedback, minimum')
    dev(x + 900, y + 300, 'pmos', f'MP{tag.upper()}SG', n3, ck, f'{tag}_sfp', bp, 'holds while ck is low')
    dev(x + 600, y + 400, 'nmos', f'MN{tag.upper()}SG', n3, ckb, f'{tag}_sfn', bn, 'holds while ck is low')
    dev(x + 900, y + 400, 'nmos', f'MN{tag.upper()}SF', f'{tag}_sfn', n4, 'vss', bn, 'feedback, minimum')
    return n3, n4

text(0, -1100, 'ripple divide by 32, each stage toggles when the one before falls, all reset low')
ck, ckb = 'clk_p', 'clk_b'
for s in range(1, 6):
    qb, q = flop((s - 1) * 1300, -1000, f'div{s}', f'div{s}_qb', ck, ckb)
    ck, ckb = qb, q
text(6600, -1100, 'phase retimed to the clock so words and lines swap at one edge')
flop(6600, -1000, 'phase', 'div5_q', 'clk_p', 'clk_b', big=True)

x, y = 8000, -1000
text(x, y - 100, 'swap drives 36 gates and the line switches')
dev(x, y, 'pmos', 'MPSWAPM', 'swap_mid', 'swap_raw', 'vdd', S['midp'], 'as the kit buf_4 input stage', ng=2)
dev(x, y + 100, 'nmos', 'MNSWAPM', 'swap_mid', 'swap_raw', 'vss', S['midn'], 'as the kit buf_4 input stage')
dev(x + 300, y, 'pmos', 'MPSWAP', 'swap', 'swap_mid', 'vdd', S['drvp'], 'as the kit buf_4 output', ng=4)
dev(x + 300, y + 100, 'nmos', 'MNSWAP', 'swap', 'swap_mid', 'vss', S['drvn'], 'as the kit buf_4 output', ng=4)
dev(x + 600, y, 'pmos', 'MPSWAPB', 'swap_b', 'swap_raw', 'vdd', S['drvp'], 'as the kit inv_4', ng=4)
dev(x + 600, y + 100, 'nmos', 'MNSWAPB', 'swap_b', 'swap_raw', 'vss', S['drvn'], 'as the kit inv_4', ng=4)
lines.append(f'C {{sg13g2_pr/cap_cpara.sym}} {x + 900} {y} 0 0 {{name=cw1 model=cparasitic C=20f spiceprefix=X}}')
lines.append(f'C {{lab_pin.sym}} {x + 900} {y - 30} 0 0 {{name={nid("l")} sig_type=std_logic lab=swap}}')
lines.append(f'C {{lab_pin.sym}} {x + 900} {y + 30} 0 0 {{name={nid("l")} sig_type=std_logic lab=vss}}')
lines.append(f'C {{sg13g2_pr/cap_cpara.sym}} {x + 1000} {y} 0 0 {{name=cw2 model=cparasitic C=20f spiceprefix=X}}')
lines.append(f'C {{lab_pin.sym}} {x + 1000} {y - 30} 0 0 {{name={nid("l")} sig_type=std_logic lab=swap_b}}')
lines.append(f'C {{lab_pin.sym}} {x + 1000} {y + 30} 0 0 {{name={nid("l")} sig_type=std_logic lab=vss}}')
text(x + 880, y - 100, 'estimated wire load')

text(0, -130, 'half a takes the dp word in phase 0 and the dm word in phase 1, half b the other')
text(0, -100, 'a gate pair selects the word bit, two inverters drive the dac gates; every bit is sized as bit 0')
for i in range(9):
    y = i * 500
    c = i == 0
    for j, (out, outb, first, second) in enumerate((('a', 'a_b', 'p', 'm'), ('b', 'b_b', 'm', 'p'))):
        x = j * 1800
        o, ob, sel = f'{out}{i}', f'{outb}{i}', f'{out}{i}_select'
        dev(x, y, 'nmos', f'MN{out.upper()}{first.upper()}{i}', sel, 'swap_b', f'{first}{i}', S['tgn'], 'small, one inverter behind it' if c else None)
        dev(x + 300, y, 'pmos', f'MP{out.upper()}{first.upper()}{i}', sel, 'swap', f'{first}{i}', S['tgp'], 'keeps the swap load low' if c else None)
        dev(x, y + 100, 'nmos', f'MN{out.upper()}{second.upper()}{i}', sel, 'swap', f'{second}{i}', S['tgn'], 'small, one inverter behind it' if c else None)
        dev(x + 300, y + 100, 'pmos', f'MP{out.upper()}{second.upper()}{i}', sel, 'swap_b', f'{second}{i}', S['tgp'], 'keeps the swap load low' if c else None)
        dev(x + 800, y, 'pmos', f'MP{outb.upper().replace("_", "")}{i}', ob, sel, 'vdd', S['muxinvp'], 'as the kit inv_1, a dac gate and one inverter' if c else None)
        dev(x + 800, y + 100, 'nmos', f'MN{outb.upper().replace("_", "")}{i}', ob, sel, 'vss', S['muxinvn'], 'as the kit inv_1' if c else None)
        dev(x + 1100, y, 'pmos', f'MP{out.upper()}{i}', o, ob, 'vdd', S['muxinvp'], 'as the kit inv_1, one dac gate' if c else None)
        dev(x + 1100, y + 100, 'nmos', f'MN{out.upper()}{i}', o, ob, 'vss', S['muxinvn'], 'as the kit inv_1' if c else None)

text(0, -1700, 'generated by xschem/chop.py; edit the script and run it again, not this file')
open(target, 'w').write('\n'.join(lines) + '\n')
print(count[0], 'transistors', file=sys.stderr)
