"""Layout of the vco cell (ip/vco.sp), drawn from SKY130 layers into build/gds/vco.gds."""

import os

import gdstk

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
NPC = (95, 20)
RPM = (86, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# cut size and spacing
CUTS = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA3: (0.20, 0.20)}

SD = 0.29       # source/drain strip, a contact and 0.06 um to the gate on either side
ENDCAP = 0.13


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def hline(cell, layer, x0, x1, y, half=0.13):
    box(cell, layer, min(x0, x1), y - half, max(x0, x1), y + half)


def vline(cell, layer, x, y0, y1, half=0.13):
    box(cell, layer, x - half, min(y0, y1), x + half, max(y0, y1))


def cuts(cell, layer, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred."""
    size, space = CUTS[layer]
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * pitch, sy + j * pitch
            box(cell, layer, x, y, x + size, y + size)


def label(cell, layer, x, y, name):
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def via1(cell, x, y, horizontal=True):
    """Via1 with metal1 and metal2 pads, long (0.085 enclosure) along the given direction."""
    ax, ay = (0.16, 0.13) if horizontal else (0.13, 0.16)
    box(cell, MET1, x - ax, y - ay, x + ax, y + ay)
    box(cell, MET2, x - ax, y - ay, x + ax, y + ay)
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def thin_wire(cell, x, y0, y1, pads):
    """Minimum-width vertical metal1 for a ring node, filled out to 0.26 um between pads.

    Pads are (centre, half height). Two pads closer than 0.3 um would leave notches narrower
    than the metal1 spacing, so the gap between them is filled.
    """
    vline(cell, MET1, x, y0, y1, half=0.07)
    pads = sorted(pads)
    for (c0, h0), (c1, h1) in zip(pads, pads[1:]):
        if (c1 - h1) - (c0 + h0) < 0.3:
            box(cell, MET1, x - 0.13, c0, x + 0.13, c1)


def via_stack(cell, x, y, top):
    """Metal2 up to metal3, or on to metal4."""
    box(cell, MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    if top == MET4:
        box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(cell, MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


class Mos:
    """Vertical gate fingers on one diffusion, every source/drain strip contacted.

    Strip k lies left of gate k. Implants are drawn per row by the caller, or around this
    diffusion alone when listed in implants.
    """

    def __init__(self, cell, x, y, w, lengths, strips=None, implants=()):
        self.cell, self.x, self.y, self.w = cell, x, y, w
        self.nf = len(lengths)
        widths = strips or [SD] * (self.nf + 1)
        self.edges = []
        left = x
        for k in range(self.nf + 1):
            self.edges.append((left, left + widths[k]))
            left += widths[k] + (lengths[k] if k < self.nf else 0)
        self.right = left
        box(cell, DIFF, x, y, self.right, y + w)
        for layer in implants:
            grow = 0.18 if layer == LVTN else 0.125
            box(cell, layer, x - grow, y - grow, self.right + grow, y + w + grow)
        self.gates = [(self.edges[k][1], self.edges[k][1] + lengths[k]) for k in range(self.nf)]
        for gx0, gx1 in self.gates:
            box(cell, POLY, gx0, y - ENDCAP, gx1, y + w + ENDCAP)
        for k in range(self.nf + 1):
            self.strip(k)

    def centre(self, k):
        """Contact column of strip k, on the outer side of a wide end strip."""
        a, b = self.edges[k]
        if k == 0:
            return snap(a + 0.145)
        if k == self.nf:
            return snap(b - 0.145)
        return snap((a + b) / 2)

    def finger_centre(self, k):
        return snap(sum(self.gates[k]) / 2)

    def strip(self, k):
        cx = self.centre(k)
        n = int((self.w - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        y0 = snap(self.y + self.w / 2 - ((n - 1) * 0.34 + 0.17) / 2)
        for j in range(n):
            box(self.cell, LICON, cx - 0.085, y0 + j * 0.34, cx + 0.085, y0 + j * 0.34 + 0.17)
        box(self.cell, LI, cx - 0.085, y0 - 0.08, cx + 0.085, y0 + (n - 1) * 0.34 + 0.25)

    def metal(self, k, y0=None, y1=None):
        """Metal1 over strip k, stretched down to y0 or up to y1, and its x."""
        cx = self.centre(k)
        span = int((self.w - 0.12 - 0.17) / 0.34 + 1e-6) * 0.34 + 0.17
        n = int((span - 0.17) / 0.36 + 1e-6) + 1
        m0 = snap(self.y + self.w / 2 - ((n - 1) * 0.36 + 0.17) / 2)
        for j in range(n):
            box(self.cell, MCON, cx - 0.085, m0 + j * 0.36, cx + 0.085, m0 + j * 0.36 + 0.17)
        bottom, top = m0 - 0.06, m0 + (n - 1) * 0.36 + 0.23
        if y0 is not None:
            bottom = min(bottom, y0)
        if y1 is not None:
            top = max(top, y1)
        box(self.cell, MET1, cx - 0.115, bottom, cx + 0.115, top)
        return cx

    def end_metal(self, k, to):
        """One mcon at the end of strip k nearest y = to, with metal1 from it to there, and its x.

        Leaves the strip itself on li, for strips that carry little current.
        """
        cx = self.centre(k)
        n = int((self.w - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        y0 = snap(self.y + self.w / 2 - ((n - 1) * 0.34 + 0.17) / 2)
        if to > self.y:
            m1 = y0 + (n - 1) * 0.34 + 0.25
            m0 = m1 - 0.17
        else:
            m0 = y0 - 0.08
            m1 = m0 + 0.17
        box(self.cell, MCON, cx - 0.085, m0, cx + 0.085, m1)
        box(self.cell, MET1, cx - 0.13, min(m0 - 0.06, to), cx + 0.13, max(m1 + 0.06, to))
        return cx

    def gate_bar(self, top, left=None, right=None):
        """Poly bar joining all fingers above or below the diffusion, and its centre line."""
        if top:
            b0 = self.y + self.w + 0.2
            b1 = b0 + 0.33
        else:
            b1 = self.y - 0.2
            b0 = b1 - 0.33
        x0 = self.gates[0][0] if left is None else left
        x1 = self.gates[-1][1] if right is None else right
        for gx0, gx1 in self.gates:
            box(self.cell, POLY, gx0, min(b0, self.y), gx1, max(b1, self.y + self.w))
        box(self.cell, POLY, x0, b0, x1, b1)
        return snap((b0 + b1) / 2)

    def gate_contact(self, x, yc):
        """Poly contact up to a metal1 pad on a gate bar."""
        box(self.cell, LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        box(self.cell, NPC, x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
        box(self.cell, LI, x - 0.165, yc - 0.085, x + 0.165, yc + 0.085)
        box(self.cell, MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        box(self.cell, MET1, x - 0.145, yc - 0.115, x + 0.145, yc + 0.115)


def tap_strip(cell, x0, y0, x1, y1, ntype, metal=False):
    """Tap with its implant, contacts and li, and metal1 over it if asked."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, NSDM if ntype else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    if (x1 - x0) >= (y1 - y0):
        cuts(cell, LICON, x0 + 0.12, cy - 0.085, x1 - 0.12, cy + 0.085)
        box(cell, LI, x0 + 0.04, cy - 0.085, x1 - 0.04, cy + 0.085)
        if metal:
            cuts(cell, MCON, x0 + 0.12, cy - 0.085, x1 - 0.12, cy + 0.085)
            box(cell, MET1, x0 + 0.06, cy - 0.145, x1 - 0.06, cy + 0.145)
    else:
        cuts(cell, LICON, cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12)
        box(cell, LI, cx - 0.085, y0 + 0.04, cx + 0.085, y1 - 0.04)
        if metal:
            cuts(cell, MCON, cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12)
            box(cell, MET1, cx - 0.145, y0 + 0.06, cx + 0.145, y1 - 0.06)


def side_strips(cell, x0, x1, y0, y1, ntype, width=0.41):
    """Left and right sides of a guard ring between its bottom and top strips."""
    for xs in (x0, x1 - width):
        tap_strip(cell, xs, y0 + width, xs + width, y1 - width, ntype)
        cx = xs + width / 2
        box(cell, LI, cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12)


def tap_ring(cell, x0, y0, x1, y1, ntype, bottom_metal=False, top_metal=False, width=0.41):
    tap_strip(cell, x0, y0, x1, y0 + width, ntype, bottom_metal)
    tap_strip(cell, x0, y1 - width, x1, y1, ntype, top_metal)
    side_strips(cell, x0, x1, y0, y1, ntype, width)


def poly_resistor(cell, x, y, length):
    """Straight res_high_po_0p35 along x, and the centres of its two heads.

    POLYRES marks exactly the body length, and each head is the kit's 2 um slot contact.
    """
    head = 2.08
    x1 = x + length + 2 * head
    box(cell, POLY, x, y - 0.175, x1, y + 0.175)
    box(cell, POLYRES, x + head, y - 0.175, x1 - head, y + 0.175)
    box(cell, RPM, x - 0.2, y - 0.635, x1 + 0.2, y + 0.635)
    box(cell, PSDM, x - 0.11, y - 0.285, x1 + 0.11, y + 0.285)
    box(cell, NPC, x - 0.095, y - 0.27, x1 + 0.095, y + 0.27)
    heads = []
    for a in (x + 0.08, x1 - 2.08):
        box(cell, LICON, a, y - 0.095, a + 2.0, y + 0.095)
        box(cell, LI, a - 0.08, y - 0.175, a + 2.08, y + 0.175)
        cuts(cell, MCON, a, y - 0.085, a + 2.0, y + 0.085)
        box(cell, MET1, a - 0.05, y - 0.125, a + 2.05, y + 0.125)
        heads.append((a + 1.0, y))
    return heads


def mim(cell, x, y, side):
    """cap_mim_m3_1 square from its lower left corner, metal3 plate below and metal4 on top."""
    box(cell, CAPM, x, y, x + side, y + side)
    box(cell, MET3, x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    box(cell, MET4, x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)
    cuts(cell, VIA3, x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3)


# Floorplan in um. The bias block sits at the bottom. Above it the ring has a p-substrate row
# of NMOS, a channel holding the ring tracks, and one n-well row of PMOS. The five stages are
# copies of one layout, STAGE_PITCH apart.
YB = 7.8                        # ring's bottom vss rail, top of the bias block
RING_LEFT = 2.0                 # outer edge of the guard rings
STAGE_X0 = 2.31
STAGE_PITCH = 11.0
N_TOP = YB + 11.1               # NMOS diffusion tops, channel side
P_BOTTOM = YB + 15.65           # PMOS diffusion bottoms, channel side
ISLAND_Y = YB + 11.5            # metal3 landings of the bank top plates
CAP_Y = P_BOTTOM + 1.5

# Every ring node has its own full-length metal2 track that all stages reach, so each node carries
# the same wire. Neighbouring tracks are nodes two stages apart (about 72 degrees in phase),
# which couple less than adjacent nodes would.
TRACK_Y = {1: YB + 12.0, 3: YB + 13.0, 5: YB + 14.0, 2: YB + 15.0, 4: YB + 16.0}
TRACK_TOP = YB + 16.0

VBN_Y = YB + 0.735
VN_Y = YB + 7.7
SEL_Y = {2: YB + 6.735, 1: YB + 8.735, 0: YB + 9.735}
BAND_Y = {0: P_BOTTOM + 1.365, 1: P_BOTTOM + 2.365, 2: P_BOTTOM + 4.365}
VP_Y = P_BOTTOM + 6.5
VBP_Y = P_BOTTOM + 20.365
VREG_RAIL = P_BOTTOM + 20.905
VBP_LINK_X = 0.6
VREG_LINK_X = 1.2

SWITCH_W = {2: 4.0, 1: 2.0, 0: 1.0}
CAP_SIDE = {2: 6.63, 1: 4.69, 0: 3.32}


def stage_x(index):
    return STAGE_X0 + index * STAGE_PITCH


def starving(cell, x, y, w, rail, node_y, gates_up):
    """Five 0.5 um fingers: sources on metal1 out to the rail, drains by via to the stage's node line."""
    device = Mos(cell, x, y, w, [0.5] * 5)
    for k in (0, 2, 4):
        device.metal(k, **rail)
    for k in (1, 3, 5):
        via1(cell, device.metal(k), node_y)
    yc = device.gate_bar(gates_up)
    for k in (1, 3):
        device.gate_contact(device.centre(k), yc)
        via1(cell, device.centre(k), yc)
    return device


def stage(cell, index):
    """Current-starved stage index + 1 and its bank, from r(index) to r(index + 1)."""
    x0 = stage_x(index)
    node = index + 1
    previous = 5 if node == 1 else node - 1

    # starving NMOS, 5 x 10 um, gates down on vbn
    xmns = starving(cell, x0 + 0.6, YB + 1.1, 10.0, {"y0": YB + 0.2}, VN_Y, False)

    # switching NMOS
    xn = x0 + 5.44
    x_gate = xn + 1.63
    xmn = Mos(cell, xn, N_TOP - 4.5, 4.5, [0.15, 0.15])
    x_ring = xmn.metal(1)
    for k in (0, 2):
        via1(cell, xmn.metal(k), VN_Y, horizontal=False)
    hline(cell, MET2, xmns.centre(1), xmn.centre(2), VN_Y)
    yn = xmn.gate_bar(True, right=x_gate + 0.15)
    xmn.gate_contact(x_gate, yn)

    # starving PMOS, 5 x 20 um, gates up on vbp, sources up to the vreg rail
    xmps = starving(cell, x0 + 0.6, P_BOTTOM, 20.0, {"y1": VREG_RAIL}, VP_Y, True)

    # switching PMOS, drain strip in line with the NMOS one
    xmp = Mos(cell, xn - 0.2, P_BOTTOM, 9.0, [0.35, 0.35])
    xmp.metal(1)
    for k in (0, 2):
        via1(cell, xmp.metal(k), VP_Y, horizontal=False)
    hline(cell, MET2, xmps.centre(1), xmp.centre(2), VP_Y)
    yp = xmp.gate_bar(False, right=x_gate + 0.15)
    xmp.gate_contact(x_gate, yp)

    # Both switching gates face the channel, so the input line only crosses it. Every stage's
    # input line runs up to the top track, whichever track it joins.
    thin_wire(cell, x_gate, yn, TRACK_TOP, [(yn, 0.115), (yp, 0.115), (TRACK_Y[previous], 0.16)])
    thin_wire(cell, x_ring, N_TOP - 0.5, P_BOTTOM + 0.5, [])
    via1(cell, x_ring, TRACK_Y[node], horizontal=False)
    via1(cell, x_gate, TRACK_Y[previous], horizontal=False)

    # bank switches, largest first, next to the drains they load
    switch_r = []
    for bit, position in ((2, 0), (1, 1), (0, 2)):
        s = x_gate + 0.55 + 1.2 * position
        w = SWITCH_W[bit]
        # The NMOS bank-side strip is widened to 0.49 um so that its contact lines up with
        # the PMOS one across the channel (gate lengths 0.15 and 0.35 um).
        xmsn = Mos(cell, s, N_TOP - w, w, [0.15], strips=[SD, 0.49])
        xmsp = Mos(cell, s, P_BOTTOM, w, [0.35])
        # switch strips stay on li, only the channel wires are metal1
        switch_r.append(xmsn.centre(0))
        x_bank = xmsn.end_metal(1, P_BOTTOM)
        xmsp.end_metal(1, N_TOP)
        yc = xmsn.gate_bar(False, left=s + 0.19, right=s + 0.54)
        xmsn.gate_contact(xmsn.finger_centre(0), yc)
        via1(cell, xmsn.finger_centre(0), yc)
        yc = xmsp.gate_bar(True)
        xmsp.gate_contact(xmsp.finger_centre(0), yc)
        via1(cell, xmsp.finger_centre(0), yc)
        via1(cell, x_bank, ISLAND_Y, horizontal=False)
        via_stack(cell, x_bank, ISLAND_Y, MET4)
        bank_plate(cell, x0, bit, x_bank)

    # The three switches' ring-side strips are joined on li just outside each row, so a single
    # metal1 wire takes them to the track. Like the input line it runs up to the top track.
    for y0, y1 in ((N_TOP - 0.3, N_TOP + 0.37), (P_BOTTOM - 0.37, P_BOTTOM + 0.3)):
        for x in switch_r:
            box(cell, LI, x - 0.085, y0, x + 0.085, y1)
    # The wire leaves from the middle switch, so bank wires rather than the input line flank it.
    link_n, link_p = N_TOP + 0.285, P_BOTTOM - 0.285
    x_switch = switch_r[1]
    for y in (link_n, link_p):
        hline(cell, LI, switch_r[0] - 0.085, switch_r[-1] + 0.085, y, half=0.085)
        box(cell, MCON, x_switch - 0.085, y - 0.085, x_switch + 0.085, y + 0.085)
    box(cell, MET1, x_switch - 0.13, link_n - 0.145, x_switch + 0.13, link_n + 0.145)
    box(cell, MET1, x_switch - 0.13, link_p - 0.145, x_switch + 0.13, link_p + 0.145)
    thin_wire(cell, x_switch, link_n, TRACK_TOP + 0.16,
              [(link_n, 0.145), (link_p, 0.145), (TRACK_Y[node], 0.16)])
    via1(cell, x_switch, TRACK_Y[node], horizontal=False)

    box(cell, LVTN, xn - 0.18, N_TOP - 4.68, x_gate + 0.55 + 2.4 + 0.93 + 0.18, N_TOP + 0.18)


def bank_plate(cell, x0, bit, x_bank):
    """MIM of one bit over its own stage's PMOS, on metal4 down to its island in the channel.

    Plates keep 1.5 um apart, for 1.2 um between bottom plates (capm.2b). The islands stay
    more than 1.34 um below the nearest plate (capm.11).
    """
    side = CAP_SIDE[bit]
    upper = CAP_Y + CAP_SIDE[2] + 1.5
    left = x0 + 0.45
    if bit == 2:
        mim(cell, left, CAP_Y, side)
        box(cell, MET4, left + side - 0.3, CAP_Y + 0.1, x_bank + 0.3, CAP_Y + 0.6)
        top = CAP_Y + 0.6
    elif bit == 1:
        mim(cell, left, upper, side)
        box(cell, MET4, left + side - 0.6, upper - 1.05, left + side - 0.1, upper + 0.2)
        box(cell, MET4, left + side - 0.6, upper - 1.05, x_bank + 0.3, upper - 0.45)
        top = upper - 0.45
    else:
        left = x0 + 0.45 + CAP_SIDE[1] + 1.5
        mim(cell, left, upper, side)
        box(cell, MET4, left + side - 0.4, upper + 0.1, x_bank + 0.3, upper + 0.7)
        top = upper + 0.7
    box(cell, MET4, x_bank - 0.3, ISLAND_Y - 0.3, x_bank + 0.3, top)


def inverters(cell, x_out):
    """Output inverter on r5, then the band-bit inverters, and the right end."""
    # output inverter, gates facing the channel to keep r5's extra wire short
    x_gate = x_out + 1.03
    xmon = Mos(cell, x_out, YB + 8.7, 2.0, [0.15])
    xmop = Mos(cell, x_out - 0.2, P_BOTTOM, 4.0, [0.35])
    xmon.metal(0, y0=YB + 0.2)
    x_drain = xmon.metal(1, y1=P_BOTTOM)
    xmop.metal(0, y1=VREG_RAIL)
    xmop.metal(1, y0=YB + 10.7)
    yn = xmon.gate_bar(True, right=x_gate + 0.15)
    xmon.gate_contact(x_gate, yn)
    yp = xmop.gate_bar(False, right=x_gate + 0.15)
    xmop.gate_contact(x_gate, yp)
    thin_wire(cell, x_gate, yn, max(yp, TRACK_Y[5]), [(yn, 0.115), (yp, 0.115), (TRACK_Y[5], 0.16)])
    via1(cell, x_gate, TRACK_Y[5], horizontal=False)
    label(cell, MET1, x_drain, YB + 12.3, "out")
    box(cell, LVTN, stage_x(4) + 10.8, YB + 8.52, x_out + 0.91, YB + 10.88)

    # band bits, plain devices
    for bit in range(3):
        x = x_out + 1.6 + 1.35 * bit
        x_gate = x + 1.03
        xmbn = Mos(cell, x, N_TOP - 1.0, 1.0, [0.15])
        xmbp = Mos(cell, x, P_BOTTOM, 2.0, [0.15])
        xmbn.metal(0, y0=YB + 0.2)
        x_sel = xmbn.metal(1, y0=SEL_Y[bit] - 0.16, y1=P_BOTTOM)
        xmbp.metal(0, y1=VREG_RAIL)
        xmbp.metal(1, y0=N_TOP)
        via1(cell, x_sel, SEL_Y[bit], horizontal=False)
        yn = xmbn.gate_bar(False, right=x_gate + 0.15)
        xmbn.gate_contact(x_gate, yn)
        yp = xmbp.gate_bar(True, right=x_gate + 0.15)
        xmbp.gate_contact(x_gate, yp)
        vline(cell, MET1, x_gate, yn, max(yp, BAND_Y[bit] + 0.16))
        via1(cell, x_gate, BAND_Y[bit], horizontal=False)
        hline(cell, MET2, stage_x(0) + 7.0, x_sel, SEL_Y[bit])
        hline(cell, MET2, stage_x(0) + 7.0, x_gate, BAND_Y[bit])
        label(cell, MET2, x_gate, BAND_Y[bit], f"band{bit}")
    return x_out + 1.6 + 2.7 + 1.03 + 0.15


def bias(cell, right):
    """V-to-I converter, floor current, mirror diodes and resistors, under the ring."""
    # Mirror PMOS as A B B A (xmpd, xmpm, xmpm, xmpd) for a common centroid, in its own n-well
    # and n-tap ring. The strips are vbp, vreg, vbn, vreg, vbp.
    box(cell, NWELL, 2.64, 0.54, 7.91, 7.64)
    tap_ring(cell, 2.82, 0.72, 7.73, 7.46, True, bottom_metal=True)
    mirror = Mos(cell, 3.6, 1.4, 5.0, [0.5] * 4, implants=(PSDM, LVTN))
    x_diode = mirror.centre(0)
    yc = mirror.gate_bar(True, left=x_diode - 0.14)
    mirror.gate_contact(x_diode, yc)
    mirror.metal(0, y1=yc)
    for k in (1, 3):
        mirror.metal(k, y0=0.925)
    via1(cell, x_diode, 5.0)
    via1(cell, mirror.metal(4), 5.0)
    via1(cell, mirror.metal(2), 5.8)

    # V-to-I input, lvt and so kept apart from the plain floor device
    xmin = Mos(cell, 8.4, 1.3, 5.0, [0.5, 0.5], implants=(LVTN,))
    yc = xmin.gate_bar(True)
    xmin.gate_contact(xmin.centre(1), yc)
    vline(cell, MET1, xmin.centre(1), yc, yc + 0.5, half=0.145)
    label(cell, MET1, xmin.centre(1), yc + 0.3, "vctrl")
    for k in (0, 2):
        via1(cell, xmin.metal(k), 4.0)
    via1(cell, xmin.metal(1), 5.0)

    # floor current, gate on vreg
    xmfl = Mos(cell, 11.0, 1.3, 5.0, [1.0, 1.0])
    yc = xmfl.gate_bar(False)
    xmfl.gate_contact(xmfl.centre(1), yc)
    via1(cell, xmfl.metal(1), 5.0)
    for k in (0, 2):
        via1(cell, xmfl.metal(k), 3.0)


    # NMOS mirror diode
    xmnd = Mos(cell, 14.4, 1.3, 5.0, [0.5])
    x_vbn = xmnd.centre(0)
    yc = xmnd.gate_bar(True, left=x_vbn - 0.14)
    xmnd.gate_contact(x_vbn, yc)
    xmnd.metal(0, y1=yc)
    xmnd.metal(1, y1=YB + 0.205)
    via1(cell, x_vbn, 5.8)
    vline(cell, MET2, x_vbn, 5.8, VBN_Y)
    box(cell, NSDM, 8.275, 1.175, 20.705, 6.425)

    # resistors, straight, bodies on the substrate
    sfl = poly_resistor(cell, 21.5, 3.0, 8.5)
    sin = poly_resistor(cell, 44.0, 3.0, 6.2)
    via1(cell, sfl[0][0], 3.0)
    hline(cell, MET2, xmfl.centre(0), sfl[0][0], 3.0)
    via1(cell, sin[0][0], 3.0)
    hline(cell, MET2, xmin.centre(0), sin[0][0], 4.0)
    vline(cell, MET2, sin[0][0], 3.0, 4.0)
    for head in (sfl[1], sin[1]):
        vline(cell, MET1, head[0], head[1], YB + 0.205, half=0.2)

    # bias nets out to the ring
    hline(cell, MET2, mirror.centre(2), x_vbn, 5.8)
    hline(cell, MET2, VBP_LINK_X, xmfl.centre(1), 5.0)
    via1(cell, VBP_LINK_X, 5.0)
    hline(cell, MET1, VREG_LINK_X - 0.2, xmfl.centre(1) + 0.145, 0.935, half=0.135)

    # p-tap ring, its top side shared with the ring's bottom rail
    tap_strip(cell, RING_LEFT, 0.0, right, 0.41, False, metal=True)
    side_strips(cell, RING_LEFT, right, 0.0, YB + 0.41, False)


def vco():
    lib = gdstk.Library()
    cell = lib.new_cell("vco")
    for index in range(5):
        stage(cell, index)
    x_out = stage_x(5) + 0.5
    right = inverters(cell, x_out) + 0.6 + 0.41
    bias(cell, right)

    # Guard rings: p-tap around the NMOS row, n-tap around the PMOS well. Only the outer rails
    # carry metal1, so the channel's vertical metal1 crosses the inner sides on li.
    tap_strip(cell, RING_LEFT, YB, right, YB + 0.41, False, metal=True)
    tap_strip(cell, RING_LEFT, YB + 11.8, right, YB + 12.21, False)
    side_strips(cell, RING_LEFT, right, YB, YB + 12.21, False)
    box(cell, NWELL, RING_LEFT - 0.18, YB + 12.34, right + 0.18, P_BOTTOM + 21.29)
    tap_ring(cell, RING_LEFT, YB + 12.52, right, P_BOTTOM + 21.11, True, top_metal=True)

    # row implants
    box(cell, NSDM, RING_LEFT + 0.6, YB + 0.975, right - 0.6, N_TOP + 0.125)
    box(cell, PSDM, RING_LEFT + 0.6, P_BOTTOM - 0.125, right - 0.6, P_BOTTOM + 20.125)
    box(cell, LVTN, stage_x(0) + 0.42, P_BOTTOM - 0.18, x_out + 0.91, P_BOTTOM + 20.18)

    # Ring tracks at the minimum 0.14 um between their via pads, which cuts about 1 fF from each
    # node against 0.26 um tracks.
    track_x0, track_x1 = stage_x(0) + 5.8, x_out + 1.2
    for node, y in TRACK_Y.items():
        hline(cell, MET2, track_x0, track_x1, y, half=0.07)
        label(cell, MET2, track_x0 + 0.2, y, f"r{node}")

    # A vss shield one pitch below the bottom track matches band0 one pitch above the top one,
    # so both end tracks have one quiet neighbour.
    shield_y = TRACK_Y[1] - 1.0
    shield_x = stage_x(0) + 5.1
    hline(cell, MET2, shield_x, track_x1, shield_y)
    via1(cell, shield_x, shield_y, horizontal=False)
    vline(cell, MET1, shield_x, shield_y, YB + 12.2)
    box(cell, MCON, shield_x - 0.085, YB + 11.92, shield_x + 0.085, YB + 12.09)

    # Bias lines. Every metal2 lane runs across, so vbp and vreg come up from the bias block on
    # metal1 outside the rings.
    hline(cell, MET2, RING_LEFT + 0.7, stage_x(4) + 2.8, VBN_Y)
    label(cell, MET2, RING_LEFT + 0.8, VBN_Y, "vbn")
    hline(cell, MET2, VBP_LINK_X, stage_x(4) + 2.8, VBP_Y)
    label(cell, MET2, VBP_LINK_X + 0.3, VBP_Y, "vbp")
    vline(cell, MET1, VBP_LINK_X, 5.0, VBP_Y)
    via1(cell, VBP_LINK_X, VBP_Y)
    vline(cell, MET1, VREG_LINK_X, 0.8, VREG_RAIL + 0.2, half=0.2)
    hline(cell, MET1, VREG_LINK_X, RING_LEFT + 0.4, VREG_RAIL, half=0.2)
    label(cell, MET1, VREG_LINK_X, YB + 20.0, "vreg")
    label(cell, MET1, RING_LEFT + 3.0, 0.205, "vss")

    # vss metal3 under the bank plates, strapped down to the ring's bottom rail at both ends
    sheet_top = CAP_Y + CAP_SIDE[2] + 1.5 + CAP_SIDE[1] + 0.2
    box(cell, MET3, RING_LEFT - 0.3, CAP_Y - 0.2, right, sheet_top)
    for x in (RING_LEFT + 0.3, right - 0.4):
        box(cell, MET3, x - 0.4, YB - 0.1, x + 0.4, CAP_Y)
        via1(cell, x, YB + 0.205)
        via_stack(cell, x, YB + 0.205, MET3)

    os.makedirs("build/gds", exist_ok=True)
    lib.write_gds("build/gds/vco.gds")


if __name__ == "__main__":
    vco()
