import sys

# all coordinates in um, written in Magic units of 0.005 um
W = 6.24
H = 7.56
U = 200

# The devices, rings and wiring are placed from x = INSET, so that the p+
# rings' pSD keeps pSD.d's 0.18 um from an N+ Activ that a neighbour has
# 0.075 um inside its edge.
INSET = 0.24
offset = 0.0

layers = {}


def u(v):
    r = round(v * U)
    assert abs(r - v * U) < 1e-6, v
    return r


def paint(layer, x0, y0, x1, y1):
    assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
    x0, x1 = x0 + offset, x1 + offset
    layers.setdefault(layer, []).append((u(x0), u(y0), u(x1), u(y1)))


def m1(x0, y0, x1, y1):
    paint('metal1', x0, y0, x1, y1)


def m2(x0, y0, x1, y1):
    paint('metal2', x0, y0, x1, y1)


def poly(x0, y0, x1, y1):
    paint('poly', x0, y0, x1, y1)


def via(cx, cy):
    # Magic writes one 0.19 um cut in the middle of a 0.20 um via1 square
    paint('via1', cx - 0.10, cy - 0.10, cx + 0.10, cy + 0.10)


def pc(x0, y0):
    paint('polycont', x0, y0, x0 + 0.16, y0 + 0.16)


def chain(kind, x0, y0, y1, items):
    """items: ('d', length, contact_x_offset or None, (cy0,) ...) or ('g', length)"""
    diff = 'ndiff' if kind == 'n' else 'pdiff'
    dev = 'nmos' if kind == 'n' else 'pmos'
    cont = 'ndiffc' if kind == 'n' else 'pdiffc'
    x = x0
    for it in items:
        if it[0] == 'g':
            paint(dev, x, y0, x + it[1], y1)
            x += it[1]
        else:
            _, length, cx, cys, dy = it
            top = y1 if dy is None else dy
            paint(diff, x, y0, x + length, top)
            if cx is not None:
                for cy in cys:
                    paint(cont, x + cx, cy, x + cx + 0.16, cy + 0.16)
            x += length
    return x


def D(length, cx=None, cys=(), top=None):
    return ('d', length, cx, cys, top)


G = ('g', 0.13)

# TEMPLATE
paint('nwell', -0.24, 1.75, W + 0.24, 5.81)
paint('psubdiff', 0, -0.15, W, 0.15)
paint('psubdiff', 0, 7.41, W, 7.71)
k = 0
while 0.16 + 0.48 * k + 0.16 <= W - 0.07:
    x = 0.16 + 0.48 * k
    paint('psubdiffcont', x, -0.08, x + 0.16, 0.08)
    paint('psubdiffcont', x, 7.48, x + 0.16, 7.64)
    k += 1
m1(0, -0.22, W, 0.22)
m1(0, 3.56, W, 4.00)
m1(0, 7.34, W, 7.78)

# VDD strip, cut where the QB, Y and CLK lines cross the middle rail
for a, b in ((0, INSET + 1.10), (INSET + 1.37, INSET + 4.24), (INSET + 4.98, W)):
    paint('nsubdiff', a, 3.63, b, 3.93)

offset = INSET
for x in (0.16, 0.50, 1.53, 2.01, 2.49, 2.97, 3.45, 3.87, 5.06, 5.44):
    paint('nsubdiffcont', x, 3.70, x + 0.16, 3.86)

# GUARD RINGS
INNER = W - 2 * INSET
L, R = 0.12, INNER - 0.27
# lower NMOS, p+ on VSS
paint('psubdiff', L, 0.15, L + 0.15, 1.36)
paint('psubdiff', R, 0.15, R + 0.15, 1.36)
paint('psubdiff', L, 1.36, R + 0.15, 1.51)
# upper NMOS
paint('psubdiff', L, 6.05, R + 0.15, 6.20)
paint('psubdiff', L, 6.20, L + 0.15, 7.41)
paint('psubdiff', R, 6.20, R + 0.15, 7.41)
# PMOS, n+ on VDD, closed by the VDD strip; kept clear of the pSD bands at the sides
L, R = 0.37, INNER - 0.52
paint('nsubdiff', L, 1.99, R + 0.15, 2.14)
paint('nsubdiff', L, 2.14, L + 0.15, 3.63)
paint('nsubdiff', R, 2.14, R + 0.15, 3.63)
paint('nsubdiff', L, 3.93, L + 0.15, 5.42)
paint('nsubdiff', R, 3.93, R + 0.15, 5.42)
paint('nsubdiff', L, 5.42, R + 0.15, 5.57)

# LOWER NMOS
# MN1: X | QB | VSS
chain('n', 0.49, 0.48, 0.90, [D(0.34, 0.07, (0.55,)), G, D(0.34, 0.11, (0.55,))])
poly(0.83, 0.30, 0.96, 0.97)
poly(0.83, 0.97, 1.16, 1.27)
pc(0.93, 1.04)
# MN2/MN3: NY | X | VSS | X | NY | CLK | Y | CLK | NY
s = 2.43
chain('n', s, 0.48, 0.93, [D(0.34, 0.07, (0.62,)), G, D(0.38, 0.11, (0.62,)), G,
                           D(0.38, 0.11, (0.62,)), G, D(0.38, 0.11, (0.62,)), G,
                           D(0.34, 0.11, (0.62,))])
for g in (s + 0.34, s + 0.85, s + 1.36, s + 1.87):
    poly(g, 0.30, g + 0.13, 1.00)
poly(1.90, 1.00, s + 0.98, 1.29)          # X bar, MN2a and MN2b
poly(1.90, 0.99, 2.20, 1.29)
pc(1.97, 1.06)
poly(s + 1.36, 1.00, 5.14, 1.29)          # CLK bar, MN3a and MN3b
poly(4.84, 0.99, 5.14, 1.29)
pc(4.91, 1.06)

# LOWER PMOS
# X | QB | PX | CLK | VDD
chain('p', 0.83, 2.47, 2.97, [D(0.34, 0.07, (2.64,)), G, D(0.18), G, D(0.34, 0.11, (2.64,))])
# Y | CLK | VDD | CLK | Y
m = 3.08
chain('p', m, 2.47, 2.92, [D(0.34, 0.07, (2.61,)), G, D(0.38, 0.11, (2.61,)), G, D(0.34, 0.11, (2.61,))])
poly(1.17, 2.29, 1.30, 5.27)              # QB line, MP2 and MP6
poly(1.00, 3.04, 1.30, 3.34)
pc(1.07, 3.11)
poly(1.48, 2.21, 1.61, 3.15)              # MP1
poly(m + 0.34, 2.21, m + 0.47, 3.10)      # MP3a
poly(m + 0.85, 2.21, m + 0.98, 3.10)      # MP3b
poly(1.48, 2.21, 5.00, 2.40)              # CLK bar
poly(4.70, 2.21, 5.00, 2.51)
pc(4.77, 2.28)
poly(4.78, 2.51, 4.91, 4.15)              # CLK line
poly(4.24, 2.99, 4.54, 3.29)              # Y pad
pc(4.31, 3.06)
poly(4.31, 3.29, 4.44, 4.15)              # Y line

# UPPER PMOS
# MP6: Q | QB | VDD
chain('p', 0.83, 4.45, 5.09, [D(0.34, 0.07, (4.69,)), G, D(0.34, 0.11, (4.69,))])
poly(1.30, 4.15, 1.76, 4.38)              # QB branch
poly(1.76, 4.15, 2.06, 4.45)
pc(1.83, 4.22)
# MP4: QB | Y | VDD | Y | QB
chain('p', 2.13, 4.49, 5.09, [D(0.34, 0.07, (4.71,)), G, D(0.38, 0.11, (4.71,)), G, D(0.34, 0.11, (4.71,))])
poly(2.47, 4.00, 2.60, 5.27)
poly(2.98, 4.00, 3.11, 5.27)
poly(2.47, 4.00, 4.44, 4.42)              # Y bar
poly(3.63, 4.15, 3.93, 4.45)
pc(3.70, 4.22)
poly(4.70, 4.15, 5.00, 4.45)              # CLK pad
pc(4.77, 4.22)

# UPPER NMOS
# MN6: Q | QB | VSS
chain('n', 0.56, 6.66, 7.08, [D(0.34, 0.07, (6.85,)), G, D(0.34, 0.11, (6.85,))])
poly(0.90, 6.27, 1.03, 7.26)
poly(0.93, 6.27, 1.23, 6.57)
pc(1.00, 6.34)
# MN4/MN5: NQ | CLK | QB | CLK | NQ | Y | VSS | Y | NQ
t = 2.46
chain('n', t, 6.78, 7.08, [D(0.34, 0.07, (6.85,)), G, D(0.38, 0.11, (6.85,)), G,
                           D(0.38, 0.11, (6.85,)), G, D(0.38, 0.11, (6.85,)), G,
                           D(0.34, 0.11, (6.85,))])
for g in (t + 0.34, t + 0.85, t + 1.36, t + 1.87):
    poly(g, 6.27, g + 0.13, 7.26)
poly(2.09, 6.27, t + 0.98, 6.57)          # CLK bar, MN4a and MN4b
pc(2.16, 6.34)
poly(t + 1.36, 6.27, 5.30, 6.57)          # Y bar, MN5a and MN5b
pc(5.07, 6.34)

# LOWER ROUTING
m1(1.07, 0.22, 1.23, 0.76)                # VSS
m1(3.01, 0.22, 3.17, 0.83)
m1(0.56, 0.50, 0.72, 2.30)                # X
m1(0.56, 2.10, 1.06, 2.30)
m1(0.90, 2.10, 1.06, 2.85)
m1(0.56, 1.58, 2.18, 1.74)
m1(1.92, 1.06, 2.18, 1.74)
m1(0.905, 0.975, 1.235, 1.265)            # QB, down from the crossing in Metal2
via(1.01, 1.12)
m2(0.905, 0.975, 1.115, 2.21)
m2(0.905, 2.00, 1.255, 2.21)
m2(1.045, 2.00, 1.255, 3.335)
m1(1.045, 3.045, 1.375, 3.335)
via(1.15, 3.19)
for x in (2.58, 3.60, 4.62):              # NY
    m1(x - 0.105, 0.49, x + 0.105, 0.92)
    via(x, 0.70)
m2(2.435, 0.60, 4.765, 0.80)
m1(4.03, 0.57, 4.19, 2.13)                # Y
m1(3.15, 1.97, 4.33, 2.13)
m1(3.15, 1.97, 3.31, 2.82)
m1(4.17, 1.97, 4.33, 2.82)
m1(4.17, 2.66, 4.47, 2.82)
m1(4.31, 2.66, 4.47, 3.27)
m1(4.86, 1.06, 5.12, 1.96)                # CLK
m1(4.72, 1.80, 5.12, 1.96)
m1(4.72, 1.80, 4.98, 2.44)
m1(1.72, 2.59, 1.88, 3.56)                # VDD
m1(3.66, 2.56, 3.82, 3.56)

# UPPER ROUTING
m1(1.41, 4.00, 1.57, 4.90)                # VDD
m1(2.71, 4.00, 2.87, 4.92)
m1(0.90, 4.64, 1.06, 5.81)                # Q
m1(0.63, 5.51, 0.79, 7.06)
m1(0.40, 5.51, 1.72, 5.81)
m1(1.78, 4.22, 2.385, 4.38)               # QB
m1(2.175, 4.22, 2.385, 4.935)
via(2.28, 4.79)
m1(3.195, 4.645, 3.525, 4.935)
m1(3.195, 4.645, 3.405, 5.33)
via(3.30, 4.79)
m2(1.80, 4.69, 3.445, 4.89)
m2(1.80, 4.69, 2.00, 6.52)
m1(0.975, 6.275, 1.305, 6.565)
via(1.08, 6.42)
m1(3.015, 6.275, 3.225, 7.06)
via(3.12, 6.42)
m2(0.935, 6.32, 3.265, 6.52)
m1(2.16, 5.12, 4.42, 5.33)                # QB strap beside the CLK bar
m1(3.635, 4.195, 4.10, 4.405)             # Y, up to the upper NMOS in Metal2
via(3.78, 4.30)
m2(3.635, 4.20, 5.50, 4.40)
m2(5.30, 4.20, 5.50, 6.52)
m2(5.005, 6.32, 5.50, 6.52)
m1(5.045, 6.275, 5.375, 6.565)
via(5.15, 6.42)
m1(4.72, 4.22, 4.98, 5.81)                # CLK
m1(2.16, 5.51, 4.98, 5.81)
m1(2.16, 5.51, 2.32, 6.55)
for x in (2.61, 3.63, 4.65):              # NQ
    m1(x - 0.105, 6.72, x + 0.105, 7.15)
    via(x, 6.93)
m2(2.465, 6.83, 4.795, 7.03)
m1(1.14, 6.80, 1.30, 7.34)                # VSS
m1(4.06, 6.80, 4.22, 7.34)

# LABELS
offset = 0.0
labels = [('CLK', INSET + 2.16, 5.51, INSET + 4.98, 5.81, 1, 'signal input'),
          ('Q', INSET + 0.40, 5.51, INSET + 1.72, 5.81, 2, 'signal output'),
          ('VDD', 0, 3.56, W, 4.00, 3, 'power bidirectional'),
          ('VSS', 0, -0.22, W, 0.22, 4, 'ground bidirectional'),
          ('VSS', 0, 7.34, W, 7.78, 4, 'ground bidirectional')]

hints = [(-0.07, -0.18, W + 0.07, 0.18), (-0.07, 7.38, W + 0.07, 7.74),
         (-0.07, 1.76, 0.34, 3.60), (W - 0.34, 1.76, W + 0.07, 3.60),
         (-0.07, 3.96, 0.34, 5.80), (W - 0.34, 3.96, W + 0.07, 5.80),
         (-0.07, 1.76, INSET + 0.31, 2.07), (W - INSET - 0.31, 1.76, W + 0.07, 2.07),
         (-0.07, 5.49, INSET + 0.31, 5.80), (W - INSET - 0.31, 5.49, W + 0.07, 5.80),
         (INSET, 1.33, W - INSET, 1.76), (INSET, 0, INSET + 0.31, 1.76),
         (W - INSET - 0.31, 0, W - INSET, 1.76), (INSET, 5.80, W - INSET, 6.23),
         (INSET, 5.80, INSET + 0.31, H), (W - INSET - 0.31, 5.80, W - INSET, H)]

order = ['nwell', 'nmos', 'pmos', 'ndiff', 'pdiff', 'ndiffc', 'pdiffc', 'psubdiff', 'nsubdiff',
         'psubdiffcont', 'nsubdiffcont', 'poly', 'polycont', 'metal1', 'via1', 'metal2']
out = ['magic', 'tech ihp-sg13g2', 'magscale 1 2', 'timestamp 0']
for layer in order:
    if layer in layers:
        out.append('<< %s >>' % layer)
        for r in layers[layer]:
            out.append('rect %d %d %d %d' % r)
out.append('<< labels >>')
for name, x0, y0, x1, y1, n, kind in labels:
    out.append('flabel metal1 %d %d %d %d 0 FreeSans 160 0 0 0 %s' % (u(x0), u(y0), u(x1), u(y1), name))
    out.append('port %d nsew %s' % (n, kind))
out += ['<< properties >>', 'string FIXED_BBOX 0 0 %d %d' % (u(W), u(H)), 'string LEFclass CORE',
        'string LEFsite sn13_dh', 'string LEFsymmetry X Y',
        'string MASKHINTS_PSD ' + ' '.join('%d %d %d %d' % tuple(u(v) for v in h) for h in hints),
        '<< end >>']
open(sys.argv[1], 'w').write('\n'.join(out) + '\n')
