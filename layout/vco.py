# ------------------------------------------------------------------------------
# vco.py    Drawn ring oscillator with its replica bias
# ------------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# ------------------------------------------------------------------------------
# Rows, shared by the stages and the replicas (y in um)
# ------------------------------------------------------------------------------

VSS_RAIL     = (0.0, 1.2)
PTAP_Y       = 0.1
TAIL_Y       = 1.5       # Activ bottom, 8 um fingers
TAIL_STRAP   = 9.0
VBN_Y        = 9.85
PAIR_Y       = 10.7      # Activ bottom, 2 um fingers
PAIR_BAR     = 10.35
PAIR_STRAP   = 11.7
PAIR_GATE    = 13.05
NWELL        = (13.2, 24.7)
LOAD_Y       = 17.0      # Activ bottom, 2.5 um fingers
LOAD_GATE    = 16.65
LOAD_STRAP   = 18.25
VDD_RAIL     = (19.7, 21.6)
NTAP_Y       = 20.15
SWITCH_Y     = 22.0      # Activ bottom, 2 um fingers
SWITCH_STRAP = 23.0
B1_Y         = 24.35
B0_Y         = 25.0
RISER_Y      = 26.0      # ring nodes rise to the top plates here
CAP_ROW1     = 27.2      # MIM bottom edges
CAP_ROW2     = 40.95
VDD_MID      = sum(VDD_RAIL) / 2

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

_kit_cells = {}


class Canvas:
    """Shapes and kit cells drawn into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, layer, x1, x2, y, width, ext=0.0):
        self.rect(layer, min(x1, x2) - ext, y - width / 2, max(x1, x2) + ext, y + width / 2)

    def vwire(self, layer, x, y1, y2, width, ext=0.0):
        self.rect(layer, x - width / 2, min(y1, y2) - ext, x + width / 2, max(y1, y2) + ext)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(pya.DText(text, pya.DTrans(x, y)))

    def kit(self, name, params, x, y):
        key = (id(self.layout), name, tuple(sorted(params.items())))
        if key not in _kit_cells:
            _kit_cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(_kit_cells[key].cell_index(), pya.DTrans(x, y)))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.kit("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y)

        # The stack's own pads on its middle layers are below the minimum
        # metal area, so each gets a wider one.
        if bottom in METALS and top in METALS:
            for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
                self.rect(layer, x - 0.28, y - 0.14, x + 0.28, y + 0.14)

    def insert(self, child, x, y, mirror=False):
        trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def mos_width(l, ng):
    return ng * (l + 0.38) + 0.30


class Mos:
    """One kit MOS with its gate fingers joined by a contacted poly bar."""

    def __init__(self, canvas, kind, w, l, ng, x, y, gate="top"):
        canvas.kit(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)

        # The kit's cell puts a 0.16 um contact strip 0.11 um from each gate
        # and starts at x, so these positions follow from l and ng alone.
        pitch = l + 0.38
        self.left, self.right = x, x + mos_width(l, ng)
        self.bottom, self.top = y, y + w / ng
        self.strips = [round(x + 0.15 + j * pitch, 3) for j in range(ng + 1)]
        self.gates = [round(x + 0.34 + l / 2 + i * pitch, 3) for i in range(ng)]
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]

        side = 1 if gate == "top" else -1
        edge = self.top if gate == "top" else self.bottom
        self.gate_side, self.gate_edge = side, edge
        canvas.rect("GatPoly", self.gates[0] - l / 2 - 0.1, edge + side * 0.10,
                    self.gates[-1] + l / 2 + 0.1, edge + side * 0.50)
        for g in self.gates:
            canvas.rect("Cont", g - 0.08, edge + side * 0.27, g + 0.08, edge + side * 0.43)
        canvas.rect("Metal1", self.gates[0] - 0.13, edge + side * 0.22, self.gates[-1] + 0.13, edge + side * 0.48)
        self.gate_y = round(edge + side * 0.35, 3)

    @property
    def centre(self):
        return (self.left + self.right) / 2

    @property
    def far_edge(self):
        return self.bottom if self.gate_side > 0 else self.top


def extend(canvas, device, strips, y):
    """Runs the given strips on Metal1 from the side away from the gate to y."""
    for x in strips:
        canvas.vwire("Metal1", x, device.far_edge, y, 0.16)


def bar(canvas, strips, y):
    canvas.hwire("Metal1", strips[0] - 0.08, strips[-1] + 0.08, y, 0.3)


def strap(canvas, strips, y, reach=None):
    """Via1 on each strip at y, and a Metal2 strap over them."""
    for x in strips:
        canvas.via("Metal1", "Metal2", x, y)
    left, right = strips[0] - 0.145, strips[-1] + 0.145
    if reach is not None:
        left, right = min(left, reach), max(right, reach)
    canvas.hwire("Metal2", left, right, y, 0.3)


def dummy(canvas, kind, wf, l, x, y, rail_side, rail_y):
    """One-finger dummy, its gate, source and drain run on Metal1 to rail_y."""
    device = Mos(canvas, kind, wf, l, 1, x, y, gate=rail_side)
    canvas.rect("Metal1", device.strips[0] - 0.08, device.gate_edge, device.strips[1] + 0.08, rail_y)
    return device


def tie_down(canvas, device):
    """Takes a pair-row dummy on Metal2 to the VSS rail."""
    canvas.via("Metal1", "Metal2", device.centre, PAIR_BAR)
    canvas.vwire("Metal2", device.centre, PAIR_BAR, 0.6, 0.3)
    canvas.via("Metal1", "Metal2", device.centre, 0.6)


def resistor(canvas, length, segments, x, y):
    """Folded rppd, its straight segments put in series by the kit's cell.

    Returns the two free ends. An even count leaves both at the bottom."""
    canvas.kit("rppd", {"w": "0.5u", "l": f"{length:g}u", "b": "0", "ps": "0.18u",
                        "NumberOfSegments": segments, "SegmentConnection": "Serial",
                        "SegmentSpacing": f"{SEGMENT:g}u"}, x, y)
    first = (x + 0.25, y - 0.28)
    last_x = x + 0.25 + (segments - 1) * SEGMENT
    last = (last_x, y - 0.28) if segments % 2 == 0 else (last_x, y + length + 0.28)
    return first, last

# ------------------------------------------------------------------------------
# Delay stage
# ------------------------------------------------------------------------------

# Offsets (um) from the stage centre on the left half, which holds XMIP and the
# OUTN side. The right half is its mirror image.
HALF         = 16.9
TAIL_AT      = 0.3
TAIL_DUMMY   = 8.04
PAIR_AT      = (0.3, 5.64)
PAIR_DUMMY   = 10.98
LOADS_AT     = (0.3, 3.56, 6.82, 10.08)    # bias, diode, diode, bias
LOAD_DUMMY   = 13.34
SWITCH1_AT   = 0.3
SWITCH0_AT   = 10.18
XC1_AT       = 1.7       # keeps the two sides' top plates 3.4 um apart
XCF_AT       = 1.7
CF_SIDE      = 2.4
XC0_AT       = 8.2
INPUT_TAP    = 9.0
SPINES       = (4.99, 8.25)
TAIL_TAPS    = (2.0, 6.0)
C1_DROP      = 5.5
C0_RISER     = 15.3
B1_TAP       = 3.0
B0_TAP       = 12.6
PLATE_LINKS  = (XCF_AT + CF_SIDE / 2, 10.82)


def at(offset, mirror):
    return round(HALF + offset if mirror else HALF - offset, 3)


def left_edge(offset, width, mirror):
    return round(HALF + offset, 3) if mirror else round(HALF - offset - width, 3)


def draw_half(canvas, mirror):
    """One side of a stage: half the tail, one input device, its loads and bands."""

    # Tail half
    tail = Mos(canvas, "nmos", 64, 0.5, 8, left_edge(TAIL_AT, mos_width(0.5, 8), mirror), TAIL_Y)
    extend(canvas, tail, tail.sources, VSS_RAIL[1] - 0.1)
    strap(canvas, tail.drains, TAIL_STRAP)
    dummy(canvas, "nmos", 8, 0.5, left_edge(TAIL_DUMMY, mos_width(0.5, 1), mirror), TAIL_Y, "bottom",
          VSS_RAIL[1] - 0.1)

    # Input device in two halves
    pair = [Mos(canvas, "nmos", 16, 0.2, 8, left_edge(offset, mos_width(0.2, 8), mirror), PAIR_Y)
            for offset in PAIR_AT]
    for device in pair:
        extend(canvas, device, device.sources, PAIR_Y - 0.5)
    strap(canvas, sorted(pair[0].drains + pair[1].drains), PAIR_STRAP)
    gates = sorted(pair[0].gates + pair[1].gates)
    canvas.hwire("Metal1", gates[0] - 0.13, gates[-1] + 0.13, PAIR_GATE, 0.26)
    spare = dummy(canvas, "nmos", 2, 0.2, left_edge(PAIR_DUMMY, mos_width(0.2, 1), mirror), PAIR_Y, "bottom",
                  PAIR_Y - 0.5)
    tie_down(canvas, spare)
    for offset in TAIL_TAPS:
        canvas.vwire("Metal2", at(offset, mirror), TAIL_STRAP, PAIR_BAR, 0.3)
        canvas.via("Metal1", "Metal2", at(offset, mirror), PAIR_BAR)

    # Symmetric loads in quarters, the diodes inside
    loads = [Mos(canvas, "pmos", 10, 0.26, 4, left_edge(offset, mos_width(0.26, 4), mirror), LOAD_Y, gate="bottom")
             for offset in LOADS_AT]
    for device in loads:
        extend(canvas, device, device.sources, VDD_RAIL[0] + 0.1)
    strap(canvas, sorted(sum((device.drains for device in loads), [])), LOAD_STRAP)
    for device in (loads[0], loads[3]):
        canvas.via("Metal1", "Metal4", device.centre, LOAD_GATE)
    for offset in SPINES:
        canvas.vwire("Metal2", at(offset, mirror), PAIR_STRAP, LOAD_STRAP, 0.3)
        canvas.via("Metal1", "Metal2", at(offset, mirror), LOAD_GATE)
    dummy(canvas, "pmos", 2.5, 0.26, left_edge(LOAD_DUMMY, mos_width(0.26, 1), mirror), LOAD_Y, "top",
          VDD_RAIL[0] + 0.1)

    # Band switches
    switch1 = Mos(canvas, "pmos", 36, 0.13, 18, left_edge(SWITCH1_AT, mos_width(0.13, 18), mirror), SWITCH_Y)
    switch0 = Mos(canvas, "pmos", 18, 0.13, 9, left_edge(SWITCH0_AT, mos_width(0.13, 9), mirror), SWITCH_Y)
    for device in (switch1, switch0):
        extend(canvas, device, device.sources, VDD_RAIL[1] - 0.1)
    strap(canvas, switch1.drains, SWITCH_STRAP)
    strap(canvas, switch0.drains, SWITCH_STRAP, reach=at(C0_RISER, mirror))
    canvas.via("Metal1", "Metal4", at(B1_TAP, mirror), B1_Y)
    canvas.vwire("Metal1", at(B0_TAP, mirror), B1_Y, B0_Y + 0.15, 0.26)
    canvas.via("Metal1", "Metal4", at(B0_TAP, mirror), B0_Y)

    # Band capacitors side by side, top plates on the output
    canvas.kit("cmim", {"w": "11.9u", "l": "11.95u"}, left_edge(XC1_AT, 11.9, mirror), CAP_ROW1)
    canvas.kit("cmim", {"w": f"{CF_SIDE:g}u", "l": f"{CF_SIDE:g}u"}, left_edge(XCF_AT, CF_SIDE, mirror), CAP_ROW2)
    canvas.kit("cmim", {"w": "7.9u", "l": "7.9u"}, left_edge(XC0_AT, 7.9, mirror), CAP_ROW2)

    # The kit draws a top plate up to 0.3 um inside its MIM, so the straps
    # reach 0.6 um in.
    canvas.vwire("TopMetal1", at(SPINES[1], mirror), RISER_Y, CAP_ROW1 + 0.6, 1.64)
    for offset in PLATE_LINKS:
        canvas.vwire("TopMetal1", at(offset, mirror), CAP_ROW2 - 2.4, CAP_ROW2 + 0.6, 1.64)

    # Switch drains to the bottom plates
    canvas.vwire("Metal2", at(C1_DROP, mirror), SWITCH_STRAP, CAP_ROW1 - 0.3, 0.3)
    canvas.via("Metal2", "Metal5", at(C1_DROP, mirror), CAP_ROW1 - 0.3)
    canvas.via("Metal2", "Metal3", at(C0_RISER, mirror), SWITCH_STRAP)
    canvas.vwire("Metal3", at(C0_RISER, mirror), SWITCH_STRAP, CAP_ROW2 - 0.3, 0.3)
    canvas.via("Metal3", "Metal5", at(C0_RISER, mirror), CAP_ROW2 - 0.3)

    # Output up to the top plates
    canvas.via("Metal2", "Metal3", at(SPINES[1], mirror), LOAD_STRAP)
    canvas.vwire("Metal3", at(SPINES[1], mirror), LOAD_STRAP, RISER_Y, 0.3)
    canvas.via("Metal3", "TopMetal1", at(SPINES[1], mirror), RISER_Y, 2, 2)

    return pair, switch1


def draw_stage(layout):
    cell = layout.create_cell("vco_stage")
    canvas = Canvas(layout, cell)
    width = 2 * HALF
    (left_pair, left_switch), (right_pair, right_switch) = [draw_half(canvas, mirror) for mirror in (False, True)]

    # Rails, taps, well and one implant over each PMOS row
    canvas.rect("Metal1", 0, VSS_RAIL[0], width, VSS_RAIL[1])
    canvas.kit("ptap1", {"w": f"{width:g}u", "l": "0.78u"}, 0, PTAP_Y)
    canvas.rect("Metal1", 0, VDD_RAIL[0], width, VDD_RAIL[1])
    canvas.kit("ntap1", {"w": f"{width:g}u", "l": "1u"}, 0, NTAP_Y)
    canvas.rect("NWell", 0, NWELL[0], width, NWELL[1])
    canvas.rect("pSD", 0, LOAD_Y - 0.3, width, LOAD_Y + 2.8)
    canvas.rect("pSD", 0, SWITCH_Y - 0.3, width, SWITCH_Y + 2.3)

    # Nets shared by the halves
    canvas.hwire("Metal1", 0, width, VBN_Y, 0.26)
    bar(canvas, sorted(sum((device.sources for device in left_pair + right_pair), [])), PAIR_BAR)
    canvas.hwire("Metal2", at(TAIL_AT + 1, False), at(TAIL_AT + 1, True), TAIL_STRAP, 0.3)
    canvas.hwire("Metal1", left_switch.gates[-1], right_switch.gates[0], B1_Y, 0.26)
    canvas.hwire("Metal4", 0, width, LOAD_GATE, 0.3)                     # VBP
    canvas.hwire("Metal4", 0, width, B1_Y, 0.3)
    canvas.hwire("Metal4", 0, width, B0_Y, 0.3)

    # The fixed band capacitors share one VDD bottom plate, fed up the centre
    canvas.rect("Metal5", HALF - 7.3, CAP_ROW2 - 0.6, HALF + 7.3, CAP_ROW2 + 5.65)
    canvas.via("Metal1", "Metal3", HALF, VDD_MID)
    canvas.vwire("Metal3", HALF, VDD_MID, CAP_ROW2 - 0.3, 0.3)
    canvas.via("Metal3", "Metal5", HALF, CAP_ROW2 - 0.3)
    return cell

# ------------------------------------------------------------------------------
# Bias generator
# ------------------------------------------------------------------------------

# Columns in the bias generator's own x, and its own lines (um)
REPLICA_X    = -2.02     # stage origin of the replica, which puts its load dummy at 0.6
GATE_TIE     = 15.5
VBP_X        = 22.92
CLAMP_X      = 24.9
SERVO_X      = 28.9
RESISTOR_X   = 31.5
BIAS_WIDTH   = 81.4
VCLAMP_Y     = 13.45     # Metal3 lines below the servo's PMOS row
REP_Y        = 14.05
VCTRL_Y      = 14.65
KG_Y         = 22.4
BDMID_Y      = 18.8
GROUND_Y     = 24.6
SERVO_N_Y    = 1.5       # Activ bottoms, 4 um fingers
SERVO_P_Y    = 15.5
SEGMENT      = 1.5       # rppd segment pitch
RESISTOR_Y   = 26.0
XCKC_AT      = (3.5, 25.5)


def replica_at(offset, mirror):
    return round(at(offset, mirror) + REPLICA_X, 3)


def replica_edge(offset, width, mirror):
    return round(left_edge(offset, width, mirror) + REPLICA_X, 3)


def draw_biasgen(layout):
    cell = layout.create_cell("biasgen")
    canvas = Canvas(layout, cell)
    vss_edge, vdd_edge = VSS_RAIL[1] - 0.1, VDD_RAIL[0] + 0.1

    # Replica tail, both halves of a stage's
    dummy(canvas, "nmos", 8, 0.5, replica_edge(TAIL_DUMMY, mos_width(0.5, 1), False), TAIL_Y, "bottom", vss_edge)
    replica_tails = [Mos(canvas, "nmos", 64, 0.5, 8, replica_edge(TAIL_AT, mos_width(0.5, 8), mirror), TAIL_Y)
                     for mirror in (False, True)]
    for device in replica_tails:
        extend(canvas, device, device.sources, vss_edge)
        strap(canvas, device.drains, TAIL_STRAP)
    canvas.hwire("Metal2", replica_at(TAIL_AT + 1, False), replica_at(TAIL_AT + 1, True), TAIL_STRAP, 0.3)

    # VBP replica and clamp tails beside it
    vbp_tail = Mos(canvas, "nmos", 7, 0.5, 1, VBP_X, TAIL_Y + 1.0)
    clamp_tail = Mos(canvas, "nmos", 8, 0.5, 1, CLAMP_X, TAIL_Y)
    dummy(canvas, "nmos", 8, 0.5, CLAMP_X + 1.58, TAIL_Y, "bottom", vss_edge)
    for device in (vbp_tail, clamp_tail):
        extend(canvas, device, device.sources, vss_edge)

    # Replica input, one side of a stage's, gates on VDD
    tie_down(canvas, dummy(canvas, "nmos", 2, 0.2, replica_edge(PAIR_DUMMY, mos_width(0.2, 1), False), PAIR_Y,
                           "bottom", PAIR_Y - 0.5))
    replica_inputs = [Mos(canvas, "nmos", 16, 0.2, 8, replica_edge(offset, mos_width(0.2, 8), False), PAIR_Y)
                      for offset in PAIR_AT]
    vbp_input = Mos(canvas, "nmos", 1.74, 0.2, 1, VBP_X + 0.88, PAIR_Y)
    clamp_input = Mos(canvas, "nmos", 2, 0.2, 1, CLAMP_X + 0.88, PAIR_Y)
    tie_down(canvas, dummy(canvas, "nmos", 2, 0.2, CLAMP_X + 2.16, PAIR_Y, "bottom", PAIR_Y - 0.5))
    for device in replica_inputs + [vbp_input, clamp_input]:
        extend(canvas, device, device.sources, PAIR_Y - 0.5)
    bar(canvas, sorted(replica_inputs[0].sources + replica_inputs[1].sources), PAIR_BAR)
    for offset in TAIL_TAPS:
        canvas.vwire("Metal2", replica_at(offset, False), TAIL_STRAP, PAIR_BAR, 0.3)
        canvas.via("Metal1", "Metal2", replica_at(offset, False), PAIR_BAR)
    for tail, device in ((vbp_tail, vbp_input), (clamp_tail, clamp_input)):
        canvas.via("Metal1", "Metal2", tail.drains[0], TAIL_STRAP)
        canvas.vwire("Metal2", tail.drains[0], TAIL_STRAP, PAIR_BAR, 0.3)
        canvas.via("Metal1", "Metal2", device.sources[0], PAIR_BAR)
    gates = sorted(replica_inputs[0].gates + replica_inputs[1].gates)
    canvas.hwire("Metal1", gates[0] - 0.13, clamp_input.gates[0] + 0.13, PAIR_GATE, 0.26)
    canvas.via("Metal1", "Metal2", GATE_TIE, PAIR_GATE)
    canvas.vwire("Metal2", GATE_TIE, PAIR_GATE, VDD_MID, 0.3)
    canvas.via("Metal1", "Metal2", GATE_TIE, VDD_MID)

    # Replica loads in quarters, the diodes inside
    dummy(canvas, "pmos", 2.5, 0.26, replica_edge(LOAD_DUMMY, mos_width(0.26, 1), False), LOAD_Y, "top", vdd_edge)
    loads = [Mos(canvas, "pmos", 10, 0.26, 4, replica_edge(offset, mos_width(0.26, 4), False), LOAD_Y,
                 gate="bottom") for offset in LOADS_AT]
    for device in loads:
        extend(canvas, device, device.sources, vdd_edge)

    # VBP diode pair and clamp load
    vbp = vbp_input.drains[0]
    vbp_diode = Mos(canvas, "pmos", 4.55, 0.26, 2, VBP_X + 0.82, LOAD_Y, gate="bottom")
    vbp_supply = Mos(canvas, "pmos", 4.55, 0.26, 2, VBP_X - 1.16, LOAD_Y, gate="bottom")
    clamp_load = Mos(canvas, "pmos", 2.5, 0.26, 1, CLAMP_X + 0.82, LOAD_Y, gate="bottom")
    dummy(canvas, "pmos", 2.5, 0.26, CLAMP_X + 2.16, LOAD_Y, "top", vdd_edge)
    for device in (vbp_supply, clamp_load):
        extend(canvas, device, device.sources, vdd_edge)

    # REP on the stage's spines
    strap(canvas, sorted(replica_inputs[0].drains + replica_inputs[1].drains), PAIR_STRAP)
    strap(canvas, sorted(sum((device.drains for device in loads), [])), LOAD_STRAP)
    for offset in SPINES:
        canvas.vwire("Metal2", replica_at(offset, False), PAIR_STRAP, LOAD_STRAP, 0.3)
        canvas.via("Metal1", "Metal2", replica_at(offset, False), LOAD_GATE)
    rep = replica_at(SPINES[0], False)
    canvas.via("Metal2", "Metal3", rep, REP_Y)

    # VCTRL on the bias quarters
    for device in (loads[0], loads[3]):
        canvas.via("Metal1", "Metal3", device.centre, LOAD_GATE)
        canvas.vwire("Metal3", device.centre, LOAD_GATE, VCTRL_Y, 0.3, ext=0.12)

    # VBP, on to the stages' bus
    canvas.via("Metal1", "Metal2", vbp, PAIR_Y + 0.87)
    canvas.vwire("Metal2", vbp, PAIR_Y + 0.87, LOAD_Y + 1.1, 0.3)
    canvas.via("Metal1", "Metal2", vbp, LOAD_Y + 1.1)
    canvas.via("Metal1", "Metal2", vbp, LOAD_GATE)
    canvas.hwire("Metal1", vbp_supply.gates[0] - 0.13, vbp_diode.gates[-1] + 0.13, LOAD_GATE, 0.26)
    canvas.via("Metal1", "Metal4", vbp_supply.centre, LOAD_GATE)
    canvas.hwire("Metal4", 0, vbp_supply.centre, LOAD_GATE, 0.3)

    # BDMID
    strap(canvas, vbp_supply.drains + vbp_diode.sources, BDMID_Y)

    # KCLAMP
    kclamp = clamp_input.drains[0]
    canvas.via("Metal1", "Metal2", kclamp, PAIR_Y + 1.0)
    canvas.vwire("Metal2", kclamp, PAIR_Y + 1.0, B1_Y, 0.3)
    canvas.via("Metal1", "Metal2", kclamp, LOAD_Y + 1.1)

    # VCLAMP
    vclamp_tie = clamp_load.left - 0.2
    canvas.hwire("Metal1", vclamp_tie - 0.15, clamp_load.gates[0] + 0.13, LOAD_GATE, 0.26)
    canvas.via("Metal1", "Metal2", vclamp_tie, LOAD_GATE)
    canvas.vwire("Metal2", vclamp_tie, VCLAMP_Y, LOAD_GATE, 0.3)
    canvas.via("Metal2", "Metal3", vclamp_tie, VCLAMP_Y)

    # XMKG, above the VDD rail
    pull_up = Mos(canvas, "pmos", 2, 0.26, 1, CLAMP_X - 0.2, SWITCH_Y)
    extend(canvas, pull_up, pull_up.sources, VDD_RAIL[1] - 0.1)
    canvas.hwire("Metal1", pull_up.gates[0] - 0.13, kclamp + 0.15, B1_Y, 0.26)
    canvas.via("Metal1", "Metal2", kclamp, B1_Y)
    canvas.via("Metal1", "Metal3", pull_up.drains[0], KG_Y)

    # XCKC
    canvas.kit("cmim", {"w": "26u", "l": "26u"}, XCKC_AT[0], XCKC_AT[1])
    drop = (kclamp + 0.9, 23.4)
    canvas.hwire("Metal2", kclamp, drop[0], B1_Y, 0.3)
    canvas.vwire("Metal2", drop[0], B1_Y, drop[1], 0.3)
    canvas.via("Metal2", "TopMetal1", drop[0], drop[1], 2, 2)
    canvas.vwire("TopMetal1", drop[0], drop[1], XCKC_AT[1] + 1.5, 1.64)
    canvas.via("Metal1", "Metal3", 5.0, VDD_MID)
    canvas.vwire("Metal3", 5.0, VDD_MID, XCKC_AT[1] - 0.3, 0.3)
    canvas.via("Metal3", "Metal5", 5.0, XCKC_AT[1] - 0.3)

    # Servo NMOS, XMAD outside XMAM, and XMKN
    columns = [SERVO_X + 1.58 + 4.22 * i for i in range(4)]
    dummy(canvas, "nmos", 4, 0.5, SERVO_X, SERVO_N_Y, "bottom", vss_edge)
    mirror = [Mos(canvas, "nmos", 16, 0.5, 4, x, SERVO_N_Y) for x in columns]
    sink = Mos(canvas, "nmos", 8, 0.13, 2, SERVO_X + 18.46, SERVO_N_Y)
    dummy(canvas, "nmos", 4, 0.5, SERVO_X + 20.18, SERVO_N_Y, "bottom", vss_edge)
    for device in mirror + [sink]:
        extend(canvas, device, device.sources, vss_edge)
    strap(canvas, mirror[1].drains + mirror[2].drains + sink.drains, 2.5)        # VBN
    strap(canvas, mirror[0].drains + mirror[3].drains, 4.5)                     # MIRR
    canvas.hwire("Metal1", mirror[0].gates[0] - 0.13, mirror[3].gates[-1] + 0.13, mirror[0].gate_y, 0.26)
    canvas.vwire("Metal2", mirror[0].centre, 4.5, mirror[0].gate_y, 0.3)
    canvas.via("Metal1", "Metal2", mirror[0].centre, mirror[0].gate_y)

    # Servo PMOS inputs, XMAC outside XMAR
    columns = [SERVO_X + 2.08 + 11.74 * i for i in range(4)]
    dummy(canvas, "pmos", 4, 1, SERVO_X, SERVO_P_Y, "top", vdd_edge)
    inputs = [Mos(canvas, "pmos", 32, 1, 8, x, SERVO_P_Y, gate="bottom") for x in columns]
    dummy(canvas, "pmos", 4, 1, SERVO_X + 49.04, SERVO_P_Y, "top", vdd_edge)
    for device in inputs:
        extend(canvas, device, device.sources, vdd_edge)
    strap(canvas, inputs[0].drains + inputs[3].drains, 16.5)                    # VBN
    strap(canvas, inputs[1].drains + inputs[2].drains, 18.5)                    # MIRR
    canvas.hwire("Metal1", inputs[1].gates[0] - 0.13, inputs[2].gates[-1] + 0.13, inputs[1].gate_y, 0.26)
    middle = (inputs[1].right + inputs[2].left) / 2
    canvas.via("Metal1", "Metal2", middle, inputs[1].gate_y)
    canvas.vwire("Metal2", middle, REP_Y, inputs[1].gate_y, 0.3)
    canvas.via("Metal2", "Metal3", middle, REP_Y)
    for device in (inputs[0], inputs[3]):
        canvas.via("Metal1", "Metal2", device.centre, device.gate_y)
        canvas.vwire("Metal2", device.centre, VCTRL_Y, device.gate_y, 0.3)
        canvas.via("Metal2", "Metal3", device.centre, VCTRL_Y)

    # VBN and MIRR between the servo rows
    vbn, mirr = SERVO_X + 7.5, SERVO_X + 16.0
    canvas.via("Metal2", "Metal4", vbn, 2.5)
    canvas.via("Metal1", "Metal4", vbn, VBN_Y)
    canvas.via("Metal2", "Metal4", vbn, 16.5)
    canvas.vwire("Metal4", vbn, 2.5, 16.5, 0.3)
    canvas.via("Metal2", "Metal4", mirr, 4.5)
    canvas.via("Metal2", "Metal4", mirr, 18.5)
    canvas.vwire("Metal4", mirr, 4.5, 18.5, 0.3)

    # Clamp divider XRK1 and XRK2, pull-down XRKG, over the servo
    vdd_end, upper_end = resistor(canvas, 22.375, 16, RESISTOR_X, RESISTOR_Y)
    lower_end, ground_end = resistor(canvas, 26, 4, RESISTOR_X + 25.0, RESISTOR_Y)
    pull_down_end, kg_end = resistor(canvas, 25, 4, RESISTOR_X + 31.0, RESISTOR_Y)
    vclamp = (upper_end[0] + lower_end[0]) / 2
    canvas.hwire("Metal1", upper_end[0] - 0.23, lower_end[0] + 0.23, upper_end[1], 0.3)
    canvas.via("Metal1", "Metal4", vclamp, upper_end[1])
    canvas.vwire("Metal4", vclamp, upper_end[1], VCLAMP_Y, 0.3)
    canvas.via("Metal3", "Metal4", vclamp, VCLAMP_Y)
    canvas.hwire("Metal3", vclamp_tie, vclamp, VCLAMP_Y, 0.24)

    # VSS to the divider, down the right edge
    ground = (ground_end[0] + pull_down_end[0]) / 2
    canvas.hwire("Metal1", ground_end[0] - 0.23, pull_down_end[0] + 0.23, ground_end[1], 0.3)
    canvas.vwire("Metal1", ground, GROUND_Y, ground_end[1], 0.3)
    canvas.hwire("Metal1", ground, BIAS_WIDTH - 0.3, GROUND_Y, 0.3, ext=0.15)
    canvas.vwire("Metal1", BIAS_WIDTH - 0.3, VSS_RAIL[1] - 0.1, GROUND_Y, 0.3)

    # VDD to the divider, up from the rail
    canvas.vwire("Metal1", vdd_end[0], VDD_RAIL[1] - 0.1, vdd_end[1], 0.3)

    # KG
    canvas.hwire("Metal3", pull_up.drains[0], kg_end[0], KG_Y, 0.24, ext=0.15)
    canvas.vwire("Metal3", kg_end[0], KG_Y, kg_end[1], 0.3, ext=0.12)
    canvas.via("Metal1", "Metal3", kg_end[0], kg_end[1])
    canvas.via("Metal3", "Metal4", sink.centre, KG_Y)
    canvas.vwire("Metal4", sink.centre, sink.gate_y, KG_Y, 0.3)
    canvas.via("Metal1", "Metal4", sink.centre, sink.gate_y)

    # REP and VCTRL to the servo
    canvas.hwire("Metal3", rep, middle, REP_Y, 0.24)
    canvas.hwire("Metal3", loads[3].centre, inputs[3].centre, VCTRL_Y, 0.24, ext=0.15)

    # Rails, taps, well and implants
    canvas.rect("Metal1", 0, VSS_RAIL[0], BIAS_WIDTH, VSS_RAIL[1])
    canvas.kit("ptap1", {"w": f"{BIAS_WIDTH:g}u", "l": "0.78u"}, 0, PTAP_Y)
    canvas.rect("Metal1", 0, VDD_RAIL[0], SERVO_X + 51.3, VDD_RAIL[1])
    canvas.kit("ntap1", {"w": f"{SERVO_X + 51.0:g}u", "l": "1u"}, 0, NTAP_Y)
    canvas.rect("NWell", 0, NWELL[0], SERVO_X + 51.5, NWELL[1])
    canvas.rect("pSD", 0, LOAD_Y - 0.3, SERVO_X - 0.5, LOAD_Y + 2.8)
    canvas.rect("pSD", SERVO_X - 0.5, SERVO_P_Y - 0.3, SERVO_X + 51.1, SERVO_P_Y + 4.3)
    canvas.hwire("Metal1", 0, vbn + 0.2, VBN_Y, 0.26)
    return cell

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

STAGE_WIDTH  = 2 * HALF
BIAS_AT      = 3 * STAGE_WIDTH
RING_GAP     = 1.0       # substrate ring Activ this far outside the contents
RING_WIDTH   = 1.0
VSS_STRAP    = (-2.6, 0.0)
VDD_STRAP    = (52.5, 54.0)

# Ring tracks in the channel between the input pairs and the loads. They are
# ordered so that neighbours lie 60 degrees apart in phase, and alternate
# between two layers so that each lies 1.2 um from the next on its own.
RING_TRACKS = {
    "OUTN": ("Metal4", 13.15),
    "A1P":  ("Metal3", 13.75),
    "A2P":  ("Metal4", 14.35),
    "OUTP": ("Metal3", 14.95),
    "A1N":  ("Metal4", 15.55),
    "A2N":  ("Metal3", 16.15),
}

# Origin and orientation of each stage, and the nets on its ports. The middle
# stage is mirrored (its N side on the right), so each forward link spans one
# stage on both sides.
STAGES = [
    (0.0,             False, {"INP": "OUTN", "INN": "OUTP", "OUTP": "A1P",  "OUTN": "A1N"}),
    (STAGE_WIDTH,     True,  {"INP": "A1P",  "INN": "A1N",  "OUTP": "A2P",  "OUTN": "A2N"}),
    (2 * STAGE_WIDTH, False, {"INP": "A2P",  "INN": "A2N",  "OUTP": "OUTP", "OUTN": "OUTN"}),
]


def stage_taps(origin, mirror, nets):
    """(net, x, kind) of a stage's connections to the ring tracks."""
    centre = origin + HALF
    n_side = 1 if mirror else -1
    return [
        (nets["INP"],  centre + n_side * INPUT_TAP, "gate"),
        (nets["INN"],  centre - n_side * INPUT_TAP, "gate"),
        (nets["OUTN"], centre + n_side * SPINES[1], "spine"),
        (nets["OUTP"], centre - n_side * SPINES[1], "spine"),
    ]


def draw_block(layout):
    top = layout.create_cell("vco")
    canvas = Canvas(layout, top)
    stage = draw_stage(layout)
    bias = draw_biasgen(layout)

    # Stages and bias generator
    for origin, mirror, _ in STAGES:
        canvas.insert(stage, origin + (STAGE_WIDTH if mirror else 0.0), 0.0, mirror)
    canvas.insert(bias, BIAS_AT, 0.0)

    # Ring tracks
    ends = {}
    for origin, mirror, nets in STAGES:
        for net, x, kind in stage_taps(origin, mirror, nets):
            layer, y = RING_TRACKS[net]
            if kind == "gate":
                canvas.via("Metal1", "Metal2", x, PAIR_GATE)
                canvas.vwire("Metal2", x, PAIR_GATE, y, 0.36, ext=0.2)
            canvas.via("Metal2", layer, x, y)
            ends.setdefault(net, []).append(x)
    for net, xs in ends.items():
        layer, y = RING_TRACKS[net]
        canvas.hwire(layer, min(xs), max(xs), y, 0.24, ext=0.15)

    # Supply straps, VDD fed down the stage centres and beside XCKC
    right = BIAS_AT + BIAS_WIDTH
    for origin, _, _ in STAGES:
        canvas.vwire("Metal3", origin + HALF, CAP_ROW2 - 0.3, sum(VDD_STRAP) / 2, 0.3)
    canvas.vwire("Metal3", BIAS_AT + 5.0, XCKC_AT[1] - 0.3, sum(VDD_STRAP) / 2, 0.3)
    canvas.rect("Metal3", 0, VDD_STRAP[0], right, VDD_STRAP[1])
    canvas.rect("Metal1", 0, VSS_STRAP[0], right, VSS_STRAP[1] + 0.1)

    # Substrate ring. The sides stop short of the corners, where the contacts
    # of two kit taps would crowd, and plain diffusion closes the gaps.
    x1, x2 = -RING_GAP - RING_WIDTH, right + RING_GAP
    y1, y2 = VSS_STRAP[0] + 0.2, VDD_STRAP[1] + RING_GAP
    length = x2 + RING_WIDTH - x1
    for y in (y1, y2):
        canvas.kit("ptap1", {"w": f"{length:g}u", "l": f"{RING_WIDTH:g}u"}, x1, y)
    for x in (x1, x2):
        canvas.kit("ptap1", {"w": f"{RING_WIDTH:g}u", "l": f"{y2 - y1 - RING_WIDTH - 0.6:g}u"},
                   x, y1 + RING_WIDTH + 0.3)
        canvas.rect("Metal1", x, y1, x + RING_WIDTH, y2 + RING_WIDTH)
        for y in (y1 + RING_WIDTH - 0.1, y2 - 0.3):
            canvas.rect("Activ", x, y, x + RING_WIDTH, y + 0.4)
            canvas.rect("pSD", x - 0.03, y, x + RING_WIDTH + 0.03, y + 0.4)
    canvas.rect("Metal1", x1, y2, x2 + RING_WIDTH, y2 + RING_WIDTH)
    canvas.rect("Metal1", x1, VSS_STRAP[0], x2 + RING_WIDTH, VSS_STRAP[1] + 0.1)

    # Ports
    canvas.label("Metal3", "VCTRL", BIAS_AT + 8.0, VCTRL_Y)
    canvas.label("Metal4", "VBP", 1.0, LOAD_GATE)
    canvas.label("Metal1", "VBN", 1.0, VBN_Y)
    canvas.label("Metal4", "B0", 1.0, B0_Y)
    canvas.label("Metal4", "B1", 1.0, B1_Y)
    for net in ("OUTP", "OUTN"):
        layer, y = RING_TRACKS[net]
        canvas.label(layer, net, min(ends[net]) + 1.0, y)
    canvas.label("Metal3", "VDD", 1.0, sum(VDD_STRAP) / 2)
    canvas.label("Metal1", "VSS", 1.0, sum(VSS_STRAP) / 2)
    return top


def main(path):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    draw_block(layout)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: vco.py GDS")
    main(sys.argv[1])
