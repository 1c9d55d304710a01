import sys
W = 1152
H = 1512
layers = {}
def paint(layer, x0, y0, x1, y1):
    assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
    layers.setdefault(layer, []).append((x0, y0, x1, y1))

terms = {}   # net -> list of contact rects (m1)
def chain(kind, x0, base, up, items, name=""):
    """items: ('d', net, length, contacted) or ('g', net, width)"""
    diff = 'ndiff' if kind == 'n' else 'pdiff'
    dev = 'nmos' if kind == 'n' else 'pmos'
    cont = 'ndiffc' if kind == 'n' else 'pdiffc'
    def yr(w):
        return (base, base + w) if up else (base - w, base)
    x = x0
    gates = []
    # widths of neighbours
    for i, it in enumerate(items):
        if it[0] == 'g':
            _, net, w = it
            y0, y1 = yr(w)
            paint(dev, x, y0, x + 26, y1)
            gates.append((net, x, y0, y1))
            x += 26
        else:
            _, net, length, contacted = it
            left = items[i - 1][2] if i > 0 else None
            right = items[i + 1][2] if i + 1 < len(items) else None
            ws = [w for w in (left, right) if w]
            wmax, wmin = max(ws), min(ws)
            if left and right and left != right:
                # the wider device keeps its full width for 0.23 um (Act.c)
                if left > right:
                    y0, y1 = yr(left); paint(diff, x, y0, x + 46, y1)
                    y0, y1 = yr(right); paint(diff, x + 46, y0, x + length, y1)
                else:
                    y0, y1 = yr(left); paint(diff, x, y0, x + length - 46, y1)
                    y0, y1 = yr(right); paint(diff, x + length - 46, y0, x + length, y1)
            else:
                y0, y1 = yr(wmax); paint(diff, x, y0, x + length, y1)
            if contacted is True or isinstance(contacted, tuple):
                # contact at 22 from a gate on its left, else 14 from the end
                cx = x + 22 if left else x + 14
                if not left:
                    cx = x + length - 22 - 32
                y0, y1 = yr(wmin)
                c0, c1 = (y0 + 14, y1 - 14) if contacted is True else contacted
                paint(cont, cx, c0, cx + 32, c1)
                terms.setdefault(net, []).append((cx, c0 - 10, cx + 32, c1 + 10))
                paint('metal1', cx, c0 - 10, cx + 32, c1 + 10)
            x += length
    return gates

def poly(x, y0, y1, w=26):
    paint('poly', x, y0, x + w, y1)

def pcont(cx, cy):
    """poly contact centred at cx, cy; 60x60 poly pad, 32 cut, m1 over it"""
    paint('poly', cx - 30, cy - 30, cx + 30, cy + 30)
    paint('polycont', cx - 16, cy - 16, cx + 16, cy + 16)
    paint('metal1', cx - 16, cy - 16, cx + 16, cy + 16)

def pc(x0, y0, padx0, pady0, padx1, pady1):
    """poly contact cut at x0, y0 in its pad"""
    paint('poly', padx0, pady0, padx1, pady1)
    paint('polycont', x0, y0, x0 + 32, y0 + 32)

def m1(x0, y0, x1, y1):
    paint('metal1', x0, y0, x1, y1)

def m2(x0, y0, x1, y1):
    paint('metal2', x0, y0, x1, y1)

def via(cx, cy, m1dir='h', m2dir='h'):
    paint('via1', cx - 20, cy - 20, cx + 20, cy + 20)
    for layer, d in (('metal1', m1dir), ('metal2', m2dir)):
        if d == 'h':
            paint(layer, cx - 30, cy - 21, cx + 30, cy + 21)
        else:
            paint(layer, cx - 21, cy - 30, cx + 21, cy + 30)

def D(net, length, contacted=True):
    return ('d', net, length, contacted)
def G(net, w):
    return ('g', net, w)

# DEVICES
# lower half
chain('n', 32, 96, True, [D('MCN',68), G('MC',84), D('VSS',68)])
chain('n', 236, 96, True, [D('NM1',68), G('MCN',84), D('VSS',76), G('QN',84), D('NM1',76), G('QB1',84), D('X1',68)])
chain('n', 644, 96, True, [D('Y1',68,(110,216)), G('CLK',180), D('NY1',36,False), G('X1',180), D('VSSB',116,(110,180)), G('Y1',120), D('NQ1',76,False), G('CLK',120), D('QB1B',68,(110,170))])
chain('p', 32, 660, False, [D('MCN',68), G('MC',128), D('VDD',68)])
chain('p', 236, 660, False, [D('PX1',68), G('MCN',140), D('PM1',76,False), G('QN',140), D('VDD',76), G('QB1',140), D('PX1',178), G('CLK',140), D('X1',68)])
chain('p', 848, 660, False, [D('QB1',68), G('Y1',240), D('VDD',76), G('CLK',180), D('Y1',68)])
# upper half
chain('p', 32, 856, True, [D('VDD',68), G('QB2',128), D('QN',68)])
chain('p', 338, 856, True, [D('Q',68), G('QN',128), D('VDD',76), G('QB1',140), D('PX2',36,False), G('CLK',140), D('X2T',68,(870,970))])
chain('p', 848, 856, True, [D('QB2T',68,(870,1030)), G('Y2',240), D('VDD',76), G('CLK',180), D('Y2',68)])
chain('n', 32, 1416, False, [D('VSS',68), G('QB2',84), D('QN',68)])
chain('n', 338, 1416, False, [D('Q',68), G('QN',84), D('VSS',76), G('QB1',84), D('X2',68)])
chain('n', 684, 1416, False, [D('Y2T',68,(1270,1402)), G('CLK',180), D('NY2',36,False), G('X2',180), D('VSST',76,(1330,1402)), G('Y2',120), D('NQ2',76,False), G('CLK',120), D('QB2B',68,(1330,1402))])

# TEMPLATE
paint('nwell', -48, 350, W + 48, 1162)
paint('psubdiff', 0, -30, W, 30)
paint('psubdiff', 0, 1482, W, 1542)
for x in range(32, W, 96):
    paint('psubdiffcont', x, -16, x + 32, 16)
    paint('psubdiffcont', x, 1496, x + 32, 1528)
for a, b in ((0, 392), (548, 698), (752, 1004), (1058, W)):
    paint('nsubdiff', a, 726, b, 786)
for x in (46, 142, 238, 334, 606, 800, 896, 1090):
    paint('nsubdiffcont', x, 740, x + 32, 772)
m1(0, -44, W, 44); m1(0, 712, W, 800); m1(0, 1468, W, 1556)

# POLY
poly(100, 60, 696); poly(100, 820, 1452)
poly(304, 60, 696)
poly(406, 60, 1452); poly(508, 60, 1452)
poly(712, 60, 1194)
poly(774, 60, 370)
poly(916, 60, 696); poly(916, 820, 1452)
poly(1018, 60, 1452)
poly(570, 820, 1086)
poly(752, 1160, 1452)
poly(814, 1162, 1452)

# RAILS
m1(148, 0, 180, 100); m1(352, 0, 384, 100); m1(822, 0, 854, 100)
m1(148, 656, 180, 712); m1(454, 656, 486, 712); m1(964, 656, 996, 712)
m1(46, 800, 78, 860); m1(454, 800, 486, 860); m1(964, 800, 996, 860)
m1(46, 1412, 78, 1468); m1(454, 1412, 486, 1468); m1(862, 1412, 894, 1468)

# LOWER ROUTING
m1(250, 176, 282, 244); m1(454, 176, 486, 244); m1(250, 212, 486, 244)      # NM1
m1(250, 438, 282, 524); m1(556, 438, 588, 524); m1(250, 438, 588, 470)      # PX1
m1(46, 176, 78, 536); m1(46, 296, 343, 328); pc(301, 296, 287, 282, 347, 342)   # MCN
pc(124, 364, 100, 350, 170, 410); m1(114, 364, 360, 396); m1(114, 364, 200, 500)  # MC
pc(505, 364, 491, 350, 551, 410); m1(410, 364, 547, 396); via(440, 380, 'h', 'v')   # QB1
m2(420, 350, 460, 620); m2(420, 580, 1102, 620); m2(1062, 115, 1102, 620)
via(878, 600, 'v', 'h'); via(1082, 145, 'v', 'v'); m1(1061, 100, 1103, 186)
m1(556, 176, 588, 328); m1(556, 296, 792, 328); m1(760, 296, 792, 524)     # X1
pc(788, 324, 774, 310, 834, 370); m1(760, 324, 830, 356)
m1(658, 226, 1098, 258); m1(1066, 226, 1098, 484)                           # Y1
pc(913, 304, 899, 290, 959, 350); m1(913, 226, 945, 346)

# UPPER ROUTING
m1(148, 980, 180, 1336)                                                     # QN
pc(180, 1154, 166, 1140, 226, 1200); m1(148, 1154, 222, 1186)
paint('poly', 166, 1150, 432, 1190)
m1(352, 980, 384, 1336); m1(352, 1084, 582, 1116)                            # Q
pc(64, 1124, 50, 1110, 126, 1170); via(80, 1140, 'h', 'v'); m1(50, 1110, 110, 1170)                   # QB2
m2(60, 930, 100, 1160); m2(60, 930, 1102, 970); m2(1062, 930, 1102, 1400)
via(878, 950, 'v', 'h'); via(1082, 1370, 'v', 'v'); m1(1061, 1320, 1103, 1412)
paint('poly', 570, 1046, 738, 1086)                                         # CLK
pc(709, 1092, 695, 1078, 755, 1194); paint('poly', 712, 1160, 778, 1194)
pc(998, 1124, 984, 1110, 1044, 1170)
m1(699, 1092, 1030, 1124); m1(998, 1092, 1030, 1166)
m1(618, 980, 650, 1208); m1(618, 1176, 870, 1208)                           # X2
pc(828, 1176, 814, 1162, 874, 1222)
m1(556, 1176, 650, 1208); m1(556, 1176, 588, 1336)
m1(698, 1244, 1098, 1276); m1(1066, 1032, 1098, 1276)                       # Y2
pc(930, 1236, 916, 1222, 976, 1282); m1(920, 1236, 972, 1268)

# LABELS
labels = [('CLK', 699, 1092, 1030, 1124, 1, 'signal input'),
          ('MC', 114, 364, 200, 500, 2, 'signal input'),
          ('Q', 352, 1084, 582, 1116, 3, 'signal output'),
          ('VDD', 0, 712, W, 800, 4, 'power bidirectional'),
          ('VSS', 0, -44, W, 44, 5, 'ground bidirectional'),
          ('VSS', 0, 1468, W, 1556, 5, 'ground bidirectional')]

order = ['nwell','nmos','pmos','ndiff','pdiff','ndiffc','pdiffc','psubdiff','nsubdiff','psubdiffcont','nsubdiffcont','poly','polycont','metal1','via1','metal2']
out = ['magic', 'tech ihp-sg13g2', 'magscale 1 2', 'timestamp 0']
for layer in order:
    if layer in layers:
        out.append('<< %s >>' % layer)
        for r in layers[layer]:
            out.append('rect %d %d %d %d' % r)
out.append('<< labels >>')
for name, x0, y0, x1, y1, n, kind in labels:
    out.append('flabel metal1 %d %d %d %d 0 FreeSans 160 0 0 0 %s' % (x0, y0, x1, y1, name))
    out.append('port %d nsew %s' % (n, kind))
out += ['<< properties >>', 'string FIXED_BBOX 0 0 %d %d' % (W, H), 'string LEFclass CORE', 'string LEFsite sn13_dh',
        'string LEFsymmetry X Y', 'string MASKHINTS_PSD -14 -36 %d 36 -14 352 %d 720 -14 792 %d 1160 -14 1476 %d 1548' % ((W + 14,) * 4),
        '<< end >>']
open(sys.argv[1] if len(sys.argv) > 1 else 'sn_presc23_x1.mag', 'w').write('\n'.join(out) + '\n')
