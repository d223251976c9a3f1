#!/usr/bin/env python3
"""Layout of the Noosig rectifier core, with its plot."""

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
GDS = os.path.join(BUILD, "rectifier.gds")
PNG = os.path.join(ROOT, "doc", "rectifier_layout.png")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

# Device sizes, as in cells/rectifier.spice, cells/opamp.spice and cells/trim_dac.spice.
# MOS: w is the total width, drawn as `fingers` single-finger devices of w / fingers.
# Resistors: drawn as `fingers` series segments of l / fingers. Capacitors: w by l.
SIZES = {
    # matched resistor pair and lead capacitor
    "XRA1": ("res_high_po", 1.41, 107.2, 1),
    "XRA2": ("res_high_po", 1.41, 107.2, 1),
    "XRB1": ("res_high_po", 1.41, 107.2, 1),
    "XRB2": ("res_high_po", 1.41, 107.2, 1),
    "XCL": ("cap_mim_m3_1", 5, 5, 1),
    # calibration switches
    "XS1": ("nfet_01v8", 1, 0.15, 1),
    "XS2": ("nfet_01v8", 1, 0.15, 1),
    "XS3": ("nfet_01v8", 0.5, 0.15, 1),
    # DAC reference loop
    "XMVB": ("pfet_01v8_lvt", 1, 2, 1),
    "XMVT": ("pfet_01v8_lvt", 2, 2, 1),
    "XMV1": ("pfet_01v8_lvt", 1, 4, 1),
    "XMV2": ("pfet_01v8_lvt", 1, 4, 1),
    "XMV3": ("nfet_01v8", 0.42, 4, 1),
    "XMV4": ("nfet_01v8", 0.42, 4, 1),
    "XCV": ("cap_mim_m3_1", 10, 10, 1),
    "XMV5": ("nfet_01v8_lvt", 40, 0.5, 8),
    "XRREF": ("res_high_po", 0.35, 400, 4),
    "XMV6": ("pfet_01v8_lvt", 2, 4, 1),
    "XMV7": ("pfet_01v8_lvt", 2, 4, 1),
    "XMV8": ("nfet_01v8", 2, 4, 1),
    "XMV9": ("nfet_01v8", 2, 4, 1),
    # follower and clamp
    "XMF": ("nfet_01v8_lvt", 4, 0.5, 1),
    "XMPT": ("pfet_01v8_lvt", 6, 1, 1),
    "XMPO": ("pfet_01v8_lvt", 2, 4, 1),
    "XMPN": ("pfet_01v8_lvt", 1, 1, 1),
    "XMNR": ("nfet_01v8", 4, 1, 1),
    "XMNS1": ("nfet_01v8", 4, 1, 1),
    "XMNS2": ("nfet_01v8", 4, 1, 1),
    "XMR": ("nfet_01v8_lvt", 20, 0.5, 4),
    "XROFF": ("res_high_po", 0.35, 270, 4),
    "XCOFF": ("cap_mim_m3_1", 10, 10, 1),
    "XMC1": ("pfet_01v8_lvt", 4, 0.5, 2),
    "XMC2": ("pfet_01v8_lvt", 4, 0.5, 2),
    "XMD": ("nfet_01v8_lvt", 2, 0.5, 1),
    "XMJ": ("nfet_01v8_lvt", 7, 0.5, 2),
    # recovery boost and its gate
    "XMBT": ("pfet_01v8_lvt", 2, 1, 1),
    "XMBI1": ("pfet_01v8_lvt", 16, 0.5, 4),
    "XMBI2": ("pfet_01v8_lvt", 16, 0.5, 4),
    "XMBM": ("nfet_01v8", 2, 1, 1),
    "XMBN": ("nfet_01v8", 2.2, 1, 1),
    "XMBD": ("nfet_01v8", 1, 0.5, 1),
    "XMBJ": ("nfet_01v8", 10, 0.5, 2),
    "XMQT": ("pfet_01v8_lvt", 2, 1, 1),
    "XMQ1": ("pfet_01v8_lvt", 2.5, 0.5, 1),
    "XMQ2": ("pfet_01v8_lvt", 9, 0.5, 2),
    "XMQD": ("nfet_01v8", 0.5, 0.5, 1),
    "XMQZ": ("nfet_01v8", 1, 1, 1),
    "XMQS": ("nfet_01v8", 3, 0.5, 1),
    "XS4": ("nfet_01v8", 0.5, 0.15, 1),
    # A2
    "XA2.XMB0": ("pfet_01v8_lvt", 5, 1, 1),
    "XA2.XMB1": ("pfet_01v8_lvt", 1.2, 1, 1),
    "XA2.XMN0": ("nfet_01v8", 1.5, 2, 1),
    "XA2.XRN0": ("res_high_po", 0.35, 83, 1),
    "XA2.XMB2": ("pfet_01v8_lvt", 1.5, 1, 1),
    "XA2.XMNC": ("nfet_01v8", 0.5, 2, 1),
    "XA2.XRNC": ("res_high_po", 0.35, 83, 1),
    "XA2.XMT": ("pfet_01v8_lvt", 14, 1, 4),
    "XA2.XRS1": ("res_high_po", 2.85, 35, 2),
    "XA2.XRS2": ("res_high_po", 2.85, 35, 2),
    "XA2.XMI1": ("pfet_01v8_lvt", 48, 1, 8),
    "XA2.XMI2": ("pfet_01v8_lvt", 48, 1, 8),
    "XA2.XMN3": ("nfet_01v8", 12, 2, 2),
    "XA2.XMN4": ("nfet_01v8", 12, 2, 2),
    "XA2.XRN3": ("res_high_po", 2.85, 89, 1),
    "XA2.XRN4": ("res_high_po", 2.85, 89, 1),
    "XA2.XMN5": ("nfet_01v8", 8, 0.5, 2),
    "XA2.XMN6": ("nfet_01v8", 8, 0.5, 2),
    "XA2.XMP7": ("pfet_01v8_lvt", 12, 1, 2),
    "XA2.XMP8": ("pfet_01v8_lvt", 12, 1, 2),
    "XA2.XRP7": ("res_high_po", 1.41, 40, 2),
    "XA2.XRP8": ("res_high_po", 1.41, 40, 2),
    "XA2.XMP9": ("pfet_01v8_lvt", 48, 0.5, 8),
    "XA2.XMP10": ("pfet_01v8_lvt", 48, 0.5, 8),
    "XA2.XRLV": ("res_high_po", 1.41, 42.2, 2),
    "XA2.XRLV2": ("res_high_po", 1.41, 42.2, 2),
    "XA2.XMP11": ("pfet_01v8_lvt", 16, 1, 4),
    "XA2.XMN12": ("nfet_01v8", 16, 2, 4),
    "XA2.XRN12": ("res_high_po", 2.85, 67.2, 1),
    "XA2.XCC": ("cap_mim_m3_1", 16, 16, 1),  # 0.53 pF for the drawn loop
    "XA2.XRZ": ("res_high_po", 1.41, 85, 2),  # 20 k, lead for the drawn loop
    # trim DAC: current units and steering switches
    "UNIT": ("pfet_01v8", 0.42, 20, 1),
    "XDAC.XSP0": ("pfet_01v8_lvt", 0.5, 0.5, 1),
    "XDAC.XSN0": ("pfet_01v8_lvt", 0.5, 0.5, 1),
    "XDAC.XSP1": ("pfet_01v8_lvt", 1, 0.5, 1),
    "XDAC.XSN1": ("pfet_01v8_lvt", 1, 0.5, 1),
    "XDAC.XSP2": ("pfet_01v8_lvt", 2, 0.5, 1),
    "XDAC.XSN2": ("pfet_01v8_lvt", 2, 0.5, 1),
    "XDAC.XSP3": ("pfet_01v8_lvt", 4, 0.5, 1),
    "XDAC.XSN3": ("pfet_01v8_lvt", 4, 0.5, 1),
    "XDAC.XSP4": ("pfet_01v8_lvt", 8, 0.5, 2),
    "XDAC.XSN4": ("pfet_01v8_lvt", 8, 0.5, 2),
    "XDAC.XSP5": ("pfet_01v8_lvt", 16, 0.5, 4),
    "XDAC.XSN5": ("pfet_01v8_lvt", 16, 0.5, 4),
    "XDAC.XSPH": ("pfet_01v8_lvt", 0.5, 0.5, 1),
    "XDAC.XSNH": ("pfet_01v8_lvt", 0.5, 0.5, 1),
}

# Terminals: MOS drain, gate, source; resistor top, bottom; capacitor top plate, bottom plate.
# Series segments of one resistor alternate their ends so that each joint stays in one channel.
NETS = {
    "XRA1": ("GOUT", "RA"),
    "XRA2": ("MID", "RA"),
    "XRB1": ("MID", "RB"),
    "XRB2": ("FB", "RB"),
    "XCL": ("MID", "FB"),
    "XS1": ("MID", "CAL_N", "INN"),
    "XS2": ("INN", "CAL", "VREF"),
    "XS3": ("GATE", "CAL", "VSS"),
    "XMVB": ("IBD", "IBD", "VDD"),
    "XMVT": ("VTAIL", "IBD", "VDD"),
    "XMV1": ("VMD", "VREF", "VTAIL"),
    "XMV2": ("VG", "VX", "VTAIL"),
    "XMV3": ("VMD", "VMD", "VSS"),
    "XMV4": ("VG", "VMD", "VSS"),
    "XCV": ("VG", "VSS"),
    "XMV5": ("VPD", "VG", "VX"),
    "XRREF": [("VX", "RREF1"), ("RREF2", "RREF1"), ("RREF2", "RREF3"), ("VSS", "RREF3")],
    "XMV6": ("VPD", "VPD", "VDD"),
    "XMV7": ("VND", "VPD", "VDD"),
    "XMV8": ("VND", "VND", "VSS"),
    "XMV9": ("IDAC", "VND", "VSS"),
    "XMF": ("VDD", "AOUT", "OUT"),
    "XMPT": ("CTAIL", "IB", "VDD"),
    "XMPO": ("WREF", "VPD", "VDD"),
    "XMPN": ("CBN", "IB", "VDD"),
    "XMNR": ("CBN", "CBN", "VSS"),
    "XMNS1": ("WREP", "CBN", "VSS"),
    "XMNS2": ("GATE", "CBN", "VSS"),
    "XMR": ("VDD", "CSENSE", "WREP"),
    "XROFF": [("WREF", "ROFF1"), ("ROFF2", "ROFF1"), ("ROFF2", "ROFF3"), ("WREP", "ROFF3")],
    "XCOFF": ("WREF", "WREP"),
    "XMC1": ("GATE", "WREF", "CTAIL"),
    "XMC2": ("VSS", "VREF", "CTAIL"),
    "XMD": ("GATE", "GATE", "VSS"),
    "XMJ": ("MILLER", "GATE", "VSS"),
    "XMBT": ("BTAIL", "IB", "VDD"),
    "XMBI1": ("BG", "GOUT", "BTAIL"),
    "XMBI2": ("BM", "VREF", "BTAIL"),
    "XMBM": ("BM", "BM", "VSS"),
    "XMBN": ("BG", "BM", "VSS"),
    "XMBD": ("BG", "BG", "VSS"),
    "XMBJ": ("MILLER", "BG", "VSS"),
    "XMQT": ("QTAIL", "IB", "VDD"),
    "XMQ1": ("VSS", "WREP", "QTAIL"),
    "XMQ2": ("QD", "VREF", "QTAIL"),
    "XMQD": ("QD", "QD", "VSS"),
    "XMQZ": ("QD", "CBN", "VSS"),
    "XMQS": ("BG", "QD", "VSS"),
    "XS4": ("BG", "CAL", "VSS"),
    "XA2.XMB0": ("IB", "IB", "VDD"),
    "XA2.XMB1": ("VBN", "IB", "VDD"),
    "XA2.XMN0": ("VBN", "VBN", "NBR"),
    "XA2.XRN0": ("NBR", "VSS"),
    "XA2.XMB2": ("VCN", "IB", "VDD"),
    "XA2.XMNC": ("VCN", "VCN", "NCR"),
    "XA2.XRNC": ("NCR", "VSS"),
    "XA2.XMT": ("TAIL", "IB", "VDD"),
    "XA2.XRS1": [("TAIL", "RS1"), ("TRIMN", "RS1")],
    "XA2.XRS2": [("TAIL", "RS2"), ("TRIMP", "RS2")],
    "XA2.XMI1": ("FOLDN", "VREF", "TRIMN"),
    "XA2.XMI2": ("FOLDP", "INN", "TRIMP"),
    "XA2.XMN3": ("FOLDN", "VBN", "SN3"),
    "XA2.XMN4": ("FOLDP", "VBN", "SN4"),
    "XA2.XRN3": ("SN3", "VSS"),
    "XA2.XRN4": ("SN4", "VSS"),
    "XA2.XMN5": ("MILLERN", "VCN", "FOLDN"),
    "XA2.XMN6": ("PXB", "VCN", "FOLDP"),
    "XA2.XMP7": ("PB", "PX", "SP7"),
    "XA2.XMP8": ("PA", "PX", "SP8"),
    "XA2.XRP7": [("VDD", "RP7"), ("SP7", "RP7")],
    "XA2.XRP8": [("VDD", "RP8"), ("SP8", "RP8")],
    "XA2.XMP9": ("PX", "PXB", "PB"),
    "XA2.XMP10": ("MILLER", "PXB", "PA"),
    "XA2.XRLV": [("PX", "RLV"), ("PXB", "RLV")],
    "XA2.XRLV2": [("MILLER", "RLV2"), ("MILLERN", "RLV2")],
    "XA2.XMP11": ("AOUT", "MILLER", "VDD"),
    "XA2.XMN12": ("AOUT", "VBN", "SN12"),
    "XA2.XRN12": ("SN12", "VSS"),
    "XA2.XCC": ("MILLER", "CZ"),
    "XA2.XRZ": [("CZ", "RZ"), ("AOUT", "RZ")],
    "XDAC.XSP0": ("TRIMP", "D0_N", "S0"),
    "XDAC.XSN0": ("TRIMN", "D0", "S0"),
    "XDAC.XSP1": ("TRIMP", "D1_N", "S1"),
    "XDAC.XSN1": ("TRIMN", "D1", "S1"),
    "XDAC.XSP2": ("TRIMP", "D2_N", "S2"),
    "XDAC.XSN2": ("TRIMN", "D2", "S2"),
    "XDAC.XSP3": ("TRIMP", "D3_N", "S3"),
    "XDAC.XSN3": ("TRIMN", "D3", "S3"),
    "XDAC.XSP4": ("TRIMP", "D4_N", "S4"),
    "XDAC.XSN4": ("TRIMN", "D4", "S4"),
    "XDAC.XSP5": ("TRIMP", "D5_N", "S5"),
    "XDAC.XSN5": ("TRIMN", "D5", "S5"),
    "XDAC.XSPH": ("TRIMN", "HALF_N", "SH"),
    "XDAC.XSNH": ("VSS", "HALF", "SH"),
}

PORTS = ("GOUT OUT FB VREF AOUT CSENSE CAL CAL_N D0 D1 D2 D3 D4 D5 HALF IB IBD VDD VSS").split()

# DAC units by drain net: 20 for the reference diode on IDAC, then the binary bits and the half cell
DAC_UNITS = [("IDAC", 20), ("S5", 32), ("S4", 16), ("S3", 8), ("S2", 4), ("S1", 2)]
DAC_SINGLES = ("S0", "SH")
DAC_COLUMNS = 7
DAC_ROWS = 12
INVERTERS = [("D0", "D0_N"), ("D1", "D1_N"), ("D2", "D2_N"), ("D3", "D3_N"),
             ("D4", "D4_N"), ("D5", "D5_N"), ("HALF", "HALF_N")]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "m3label": (70, 5),
}

# nets of A2's loop, whose spines go nearest the rows
NEAR = ("MID", "INN", "FB", "FOLDP", "FOLDN", "MILLERN", "PXB", "PX", "AOUT", "OUT",
        "TRIMP", "TRIMN", "TAIL", "MILLER", "CZ")

TRACK_PITCH = 0.7
CHANNEL_MARGIN = 0.9
SPINE_PITCH = 1.2
ROW_X0 = 0.0
GAP = 0.4
RESISTOR_GAP = {name for name, size in SIZES.items() if size[0].startswith("res")}


def grid(value):
    return round(value / 0.005) * 0.005


# Devices from Magic's generators

def device_key(size):
    device, w, l, fingers = size
    if device.startswith("res"):
        return f"{device}_{w}_{grid(l / fingers)}".replace(".", "p")
    if device.startswith("cap"):
        return f"{device}_{w}_{l}".replace(".", "p")
    return f"{device}_{grid(w / fingers)}_{l}".replace(".", "p")


def generate_devices(sizes):
    """Draw each distinct size once with Magic and return the GDS file of each."""
    folder = os.path.join(BUILD, "devices")
    os.makedirs(folder, exist_ok=True)
    lines = []
    files = {}
    for size in sorted(set(sizes), key=device_key):
        device, w, l, fingers = size
        key = device_key(size)
        if device.startswith("res"):
            generator = f"{device}_{('%.2f' % w).replace('.', 'p')}"
            params = f"l {grid(l / fingers)} guard 0 nx 1"
        elif device.startswith("cap"):
            generator = device
            params = f"w {w} l {l}"
        else:
            generator = device
            params = f"w {grid(w / fingers)} l {l} nf 1 guard 0 topc 0 botc 1"
        files[key] = os.path.join(folder, key + ".gds")
        lines += [
            f"load {key} -silent",
            "box values 0 0 0 0",
            f"set p [sky130::sky130_fd_pr__{generator}_defaults]",
            f"foreach {{k v}} {{{params}}} {{dict set p $k $v}}",
            f"magic::gencell sky130::sky130_fd_pr__{generator} {key}_0 {{*}}$p",
            f"gds write {files[key]}",
        ]
    lines.append("quit -noprompt")
    script = os.path.join(folder, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    rc = os.path.join(PDK, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
                         cwd=folder, capture_output=True, text=True)
    missing = [key for key, path in files.items() if not os.path.exists(path)]
    if run.returncode != 0 or missing:
        sys.stdout.write(run.stdout[-3000:] + run.stderr[-3000:])
        sys.exit(f"Magic did not draw {missing or 'the devices'}")
    return files


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rectifier")
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}
        self.dry = False
        self.dy = 0.0

    def box(self, layer, x0, y0, x1, y1):
        if self.dry:
            return
        y0, y1 = y0 + self.dy, y1 + self.dy
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("m1", x, y, 0.32)
        self.square("m2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("m2", x, y, 0.37)
        self.square("m3", x, y, 0.5)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("m3", x, y, 0.5)
        self.square("m4", x, y, 0.4)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("m1", x, y, 0.32)

    def load_device(self, key, path):
        """Read a generated device and find its terminals, centred on its bounding box."""
        if key in self.cells:
            return self.cells[key]
        source = db.Layout()
        source.read(path)
        wrapper = source.cell(key)
        child = next(wrapper.each_inst()).cell
        cell = self.layout.create_cell(child.name)
        cell.copy_tree(child)
        box = cell.dbbox()
        centre = box.center()

        def shapes(layer):
            index = self.layout.find_layer(*LAYERS[layer])
            if index is None:
                return []
            found = []
            for item in cell.begin_shapes_rec(index):
                found.append(item.shape().dbbox().transformed(item.dtrans()).moved(-centre.x, -centre.y))
            return found

        info = {"cell": cell, "centre": centre, "width": box.width(), "height": box.height()}
        if key.startswith("res"):
            pads = sorted(shapes("m1"), key=lambda b: b.center().y)
            info["pins"] = [(pads[1].center().x, pads[1].top, "up", pads[1].width()),
                            (pads[0].center().x, pads[0].bottom, "down", pads[0].width())]
        elif key.startswith("cap"):
            plates = sorted(shapes("m4"), key=lambda b: -b.area())
            info["pins"] = [(p.center().x, p.top, "up", p.width()) for p in plates[:2]]
        else:
            diff = shapes("diff")[0]
            metal = shapes("m1")
            strips = sorted((b for b in metal if b.center().y > diff.bottom), key=lambda b: b.center().x)
            gate = [b for b in metal if b.center().y < diff.bottom][0]
            drain, source_strip = strips[1], strips[0]
            info["pins"] = [(drain.center().x, drain.top, "up", drain.width()),
                            (gate.center().x, gate.bottom, "down", gate.width()),
                            (source_strip.center().x, source_strip.top, "up", source_strip.width())]
        self.cells[key] = info
        return info

    def place(self, info, x, y):
        """Place a cell with its bounding-box centre at x, y."""
        self.insert(info["cell"], x - info["centre"].x, y - info["centre"].y)

    def insert(self, cell, x, y):
        if not self.dry:
            shift = db.DVector(grid(x), grid(y + self.dy))
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))


# Rows

def fingers(name):
    return [(name, index) for index in range(SIZES[name][3])]


def interleave(first, second, pattern):
    """Fingers of two matched devices in a pattern such as ABBA, one letter a finger."""
    queues = {"A": fingers(first), "B": fingers(second)}
    return [queues[letter].pop(0) for letter in pattern]


def dummy(name, net):
    return ("DUMMY", name, net)


def dac_array():
    """Common-centroid assignment of the DAC units, with a ring of dummies."""
    centre_row, centre_column = (DAC_ROWS - 1) / 2, (DAC_COLUMNS - 1) / 2
    pairs = []
    for row in range(DAC_ROWS // 2):
        for column in range(DAC_COLUMNS):
            mirror = (DAC_ROWS - 1 - row, DAC_COLUMNS - 1 - column)
            distance = (row - centre_row) ** 2 + (column - centre_column) ** 2
            pairs.append((distance, (row, column), mirror))
    pairs.sort()
    # hand out point-symmetric pairs so that each net spreads from the centre outwards
    wanted = {net: count // 2 for net, count in DAC_UNITS}
    given = {net: 0 for net in wanted}
    grid_nets = {}
    singles = list(DAC_SINGLES)
    for index, (_, slot, mirror) in enumerate(pairs):
        if index == 0:
            grid_nets[slot], grid_nets[mirror] = singles
            continue
        net = min((given[n] / wanted[n], -wanted[n], n) for n in wanted if given[n] < wanted[n])[2]
        given[net] += 1
        grid_nets[slot] = grid_nets[mirror] = net
    rows = []
    for row in range(-1, DAC_ROWS + 1):
        devices = []
        for column in range(-1, DAC_COLUMNS + 1):
            net = grid_nets.get((row, column))
            devices.append(("UNIT", net) if net else dummy("UNIT", "VDD"))
        rows.append({"dac": True, "groups": [{"ring": None, "devices": devices}]})
    return rows


def matched(first, second, pattern, net):
    """Two matched devices interleaved, with a dummy of the first at each end."""
    return [dummy(first, net)] + interleave(first, second, pattern) + [dummy(first, net)]


def resistor_pair(first, second, net="VSS"):
    return [dummy(first, net), (first, 0), (second, 0), dummy(first, net)]


def floorplan():
    # The inverting node, the folding nodes and the output sit at the left ends of their rows,
    # next to their spines, to keep their wiring capacitance out of A2's loop.
    pair = [dummy("XRA1", "VSS"), ("XRA1", 0), ("XRB1", 0), ("XRB2", 0), ("XRA2", 0), dummy("XRA1", "VSS")]
    resistors = (pair + [("XCL", 0)] + matched("XA2.XRLV", "XA2.XRLV2", "ABBA", "VSS")
                 + matched("XA2.XRP7", "XA2.XRP8", "ABBA", "VSS")
                 + fingers("XA2.XRZ") + [("XA2.XCC", 0)]
                 + matched("XA2.XRS1", "XA2.XRS2", "ABBA", "VSS") + resistor_pair("XA2.XRN3", "XA2.XRN4")
                 + fingers("XA2.XRN12") + fingers("XA2.XRN0") + fingers("XA2.XRNC")
                 + fingers("XROFF") + [("XCOFF", 0)] + fingers("XRREF") + [("XCV", 0)])
    nmos = (fingers("XS1") + fingers("XS2")
            + matched("XA2.XMN3", "XA2.XMN4", "ABBA", "VSS")
            + matched("XA2.XMN5", "XA2.XMN6", "ABBA", "VSS") + fingers("XA2.XMN12")
            + fingers("XS3") + fingers("XMD") + fingers("XMNS2") + fingers("XMNR") + fingers("XMNS1")
            + fingers("XMJ") + fingers("XMBJ") + fingers("XA2.XMN0") + fingers("XA2.XMNC")
            + ["GAP"] + fingers("XMF") + fingers("XMR") + ["GAP"]
            + matched("XMV3", "XMV4", "AB", "VSS") + matched("XMV8", "XMV9", "AB", "VSS") + fingers("XMV5")
            + fingers("XMBD") + fingers("XS4") + matched("XMBM", "XMBN", "AB", "VSS")
            + fingers("XMQS") + fingers("XMQD") + fingers("XMQZ"))
    pmos = (matched("XA2.XMP7", "XA2.XMP8", "ABBA", "VDD")
            + matched("XA2.XMP9", "XA2.XMP10", "ABBAABBAABBAABBA", "VDD") + fingers("XA2.XMP11")
            + fingers("XA2.XMB0") + fingers("XA2.XMB1") + fingers("XA2.XMB2") + fingers("XA2.XMT")
            + fingers("XMPT") + fingers("XMPN") + fingers("XMVB") + fingers("XMVT")
            + [dummy("XMV6", "VDD")] + fingers("XMV6") + fingers("XMV7") + fingers("XMPO") + [dummy("XMV6", "VDD")]
            + fingers("XMBT") + fingers("XMQT"))
    switches = []
    for bit in "012345H":
        switches += fingers(f"XDAC.XSP{bit}") + fingers(f"XDAC.XSN{bit}")
    rows = [
        {"groups": [{"ring": ("p", "VSS"), "devices": resistors}]},
        {"groups": [{"ring": ("p", "VSS"), "devices": nmos}]},
        {"groups": [{"ring": ("n", "VDD"), "devices": pmos}, {"ring": ("n", "VDD"), "devices": switches}]},
        {"groups": [{"ring": ("n", "TAIL"), "devices": matched("XA2.XMI1", "XA2.XMI2", "ABBAABBAABBAABBA", "TAIL")},
                    {"ring": ("n", "CTAIL"), "devices": matched("XMC1", "XMC2", "ABBA", "CTAIL")},
                    {"ring": ("n", "VTAIL"), "devices": matched("XMV1", "XMV2", "AB", "VTAIL")},
                    # The boost pairs sit here, not in the PMOS row, where their VREF gates would
                    # make VREF a net of both sides of the channel below and cross VDD's stubs.
                    {"ring": ("n", "VDD"), "devices": matched("XMBI1", "XMBI2", "ABBAABBA", "BTAIL")},
                    {"ring": ("n", "VDD"), "devices": matched("XMQ1", "XMQ2", "BAB", "QTAIL")}]},
    ]
    dac = dac_array()
    dac[0]["below"] = 3.0
    dac[-1]["above"] = 3.0
    rows += dac
    rows.append({"inverters": INVERTERS, "below": 1.0})
    return rows


def nets_of(name, index):
    nets = NETS[name]
    return nets[index] if isinstance(nets, list) else nets


def draw_ring(out, kind, net, x0, y0, x1, y1, taps, tie=None):
    """A tap ring 0.17 um wide with contacts, joined to its net on the left side."""
    width = 0.17
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for side in sides:
        out.box("tap", *side)
        out.box("li", *side)
    implant = "psdm" if kind == "p" else "nsdm"
    grow = 0.125
    out.box(implant, x0 - grow, y0 - grow, x1 + grow, y0 + width + grow)
    out.box(implant, x0 - grow, y1 - width - grow, x1 + grow, y1 + grow)
    out.box(implant, x0 - grow, y0 + width + grow, x0 + width + grow, y1 - width - grow)
    out.box(implant, x1 - width - grow, y0 + width + grow, x1 + grow, y1 - width - grow)

    def cuts(start, stop, pitch):
        count = int((stop - start - 0.17) / pitch) + 1
        first = grid((start + stop) / 2 - (count - 1) * pitch / 2)
        return [round(first + k * pitch, 3) for k in range(count)]

    inset = 0.5
    for x in cuts(x0 + inset, x1 - inset, 0.36):
        out.square("licon", x, y0 + width / 2, 0.17)
        out.square("licon", x, y1 - width / 2, 0.17)
    for y in cuts(y0 + inset, y1 - inset, 0.36):
        out.square("licon", x0 + width / 2, y, 0.17)
        out.square("licon", x1 - width / 2, y, 0.17)
    ties = cuts(y0 + 0.6, y1 - 0.6, 0.4)
    for y in ties:
        out.square("mcon", x0 + width / 2, y, 0.17)
    out.box("m1", x0 - 0.03, ties[0] - 0.145, x0 + width + 0.03, ties[-1] + 0.145)
    taps.append((net, x0 + width / 2, (y0 + y1) / 2 if tie is None else y0 + tie))


def draw_row(out, row, number, std_cells, files):
    """Draw one row from y = 0 upwards and return its height, terminals, ties and boxes."""
    pins, taps, placed = [], [], []
    if "inverters" in row:
        x = ROW_X0
        tap, inv = std_cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], std_cells["sky130_fd_sc_hd__inv_1"]
        base = 1.0
        for net_in, net_out in row["inverters"]:
            out.insert(tap, x, base)
            x += 0.46
            out.insert(inv, x, base)
            ax, ay, yx, yy = x + 0.445, base + 1.19, x + 0.905, base + 1.53
            for px, py in ((ax, ay), (yx, yy)):
                out.mcon(px, py)
                out.via1(px, py)
            out.box("m2", ax - 0.15, base - 0.65, ax + 0.15, ay)
            out.box("m2", yx - 0.15, yy, yx + 0.15, base + 3.37)
            out.via1(ax, base - 0.65)
            out.via1(yx, base + 3.37)
            pins.append((net_in, ax, base - 0.81, "down", 0.26, "m1", number))
            pins.append((net_out, yx, base + 3.53, "up", 0.26, "m1", number))
            x += 1.38
        out.insert(tap, x, base)
        taps.append(("VSS", ROW_X0 + 0.23, base))
        taps.append(("VDD", ROW_X0 + 0.23, base + 2.72))
        return 5.0, pins, taps, placed

    height = 0.0
    for group in row["groups"]:
        for item in group["devices"]:
            if item != "GAP":
                name = item[1] if item[0] == "DUMMY" else item[0]
                key = device_key(SIZES[name])
                height = max(height, out.load_device(key, files[key])["height"])
    margin = 1.2 if any(g["ring"] for g in row["groups"]) else 0.0
    centre = margin + height / 2
    x = ROW_X0
    for index, group in enumerate(row["groups"]):
        start = x
        x += margin
        for item in group["devices"]:
            if item == "GAP":
                x += 2.0
                continue
            if item[0] == "DUMMY":
                name = item[1]
            else:
                name = item[0]
            info = out.cells[device_key(SIZES[name])]
            if item[0] == "DUMMY":
                nets = (item[2],) * len(info["pins"])
            elif item[0] == "UNIT":
                nets = (item[1], "IDAC", "VDD")
            else:
                nets = nets_of(*item)
            cx = x + info["width"] / 2
            out.place(info, cx, centre)
            layer = "m4" if SIZES[name][0].startswith("cap") else "m1"
            for net, (px, py, direction, width) in zip(nets, info["pins"]):
                pins.append((net, cx + px, centre + py, direction, width, layer, number))
            placed.append((cx - info["width"] / 2, centre - info["height"] / 2,
                           cx + info["width"] / 2, centre + info["height"] / 2))
            x += info["width"] + (1.0 if name in RESISTOR_GAP else GAP)
        if group["ring"]:
            kind, net = group["ring"]
            x0, x1 = start, x - GAP + margin
            # each group's tie leaves on its own height, clear of the ties to its left
            draw_ring(out, kind, net, x0, 0.0, x1, 2 * margin + height, taps, 1.0 + 0.8 * index)
            if kind == "n":
                out.box("nwell", x0 - 0.4, -0.4, x1 + 0.4, 2 * margin + height + 0.4)
            x = x1 + 3.0
        else:
            x += 1.0
    return 2 * margin + height, pins, taps, placed


def draw_strip(out, kind, x0, x1, y):
    """A tap strip across a ring, for latch-up distance inside a wide array."""
    width = 0.17
    out.box("tap", x0, y - width / 2, x1, y + width / 2)
    out.box("li", x0, y - width / 2, x1, y + width / 2)
    out.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - width / 2 - 0.125, x1 + 0.125, y + width / 2 + 0.125)
    count = int((x1 - x0 - 1.0 - 0.17) / 0.36) + 1
    first = grid((x0 + x1) / 2 - (count - 1) * 0.36 / 2)
    for k in range(count):
        out.square("licon", round(first + k * 0.36, 3), y, 0.17)


def build():
    rows = floorplan()
    files = generate_devices(list(SIZES.values()))
    out = Layout()
    std = db.Layout()
    std.read(os.path.join(PDK, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"))
    std_cells = {}
    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"):
        cell = out.layout.create_cell(name)
        cell.copy_tree(std.cell(name))
        std_cells[name] = cell

    # sizes and terminals of every row, before anything is drawn
    out.dry = True
    local = [draw_row(out, row, number, std_cells, files) for number, row in enumerate(rows)]
    out.dry = False

    def channel_nets(number):
        up = {p[0] for p in local[number - 1][1] if p[3] == "up"} if number > 0 else set()
        down = {p[0] for p in local[number][1] if p[3] == "down"} if number < len(rows) else set()
        both = sorted(up & down)
        return sorted(up - down) + both + sorted(down - up)

    # rows stacked with room for their channels
    pins, taps, channels = [], [], []
    y = 0.0
    for number in range(len(rows) + 1):
        order = channel_nets(number)
        above = rows[number - 1].get("above", 0.0) if number > 0 else 0.0
        below = rows[number].get("below", 0.0) if number < len(rows) else 0.0
        room = max((len(order) - 1) * TRACK_PITCH + 2 * CHANNEL_MARGIN, 2.5)
        centre = y + above + room / 2
        y += above + room + below
        first = centre - (len(order) - 1) * TRACK_PITCH / 2
        channels.append({net: grid(first + k * TRACK_PITCH) for k, net in enumerate(order)})
        if number == len(rows):
            break
        out.dy = y
        height, row_pins, row_taps, placed = draw_row(out, rows[number], number, std_cells, files)
        pins += [(p[0], p[1], p[2] + y) + p[3:] for p in row_pins]
        taps += [(t[0], t[1], t[2] + y) for t in row_taps]
        rows[number]["placed"] = [(b[0], b[1] + y, b[2], b[3] + y) for b in placed]
        y += height
    out.dy = 0.0

    # the DAC array's own well and ring, with a tap strip between its rows
    dac_rows = [row for row in rows if row.get("dac")]
    dac = [b for row in dac_rows for b in row["placed"]]
    x0, x1 = min(b[0] for b in dac) - 1.2, max(b[2] for b in dac) + 1.2
    y0, y1 = min(b[1] for b in dac) - 1.2, max(b[3] for b in dac) + 1.2
    middle = dac_rows[len(dac_rows) // 2]["placed"][0]
    draw_ring(out, "n", "VDD", x0, y0, x1, y1, taps, (middle[1] + middle[3]) / 2 - y0)
    out.box("nwell", x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    for lower, upper in zip(dac_rows, dac_rows[1:]):
        low = max(b[3] for b in lower["placed"])
        high = min(b[1] for b in upper["placed"])
        draw_strip(out, "n", x0, x1, (low + high) / 2)

    wire(out, pins, taps, channels)
    return out


def wire(out, pins, taps, channels):
    """Join every terminal to its net's metal-2 track in the channel beside its row.

    Drains, sources, resistor tops and capacitor plates rise into the channel above a row,
    gates and resistor bottoms fall into the one below. Nets that reach several channels, the
    ports and the ties meet on metal-3 spines left of the rows, where the ports are labelled.
    """
    used = {}
    for number, tracks in enumerate(channels):
        for net in tracks:
            used.setdefault(net, set()).add(number)
    spined = sorted((n for n in used if len(used[n]) > 1 or n in PORTS), key=lambda n: (n not in NEAR, n))
    spined += sorted({t[0] for t in taps} - set(spined))
    spine_x = {}
    x = ROW_X0 - 3.0
    for net in spined:
        width = 1.2 if net in ("VDD", "VSS") else 0.4
        x -= width / 2
        spine_x[net] = (grid(x), width)
        x -= width / 2 + SPINE_PITCH - 0.4
    spans = {}

    # stubs, with a check that no two nets' stubs touch on one layer
    drawn = []
    reach = {}
    vias = {}
    for net, px, py, direction, width, layer, row in pins:
        number = row + 1 if direction == "up" else row
        ty = channels[number][net]
        half = 0.13 if layer == "m1" else min(width, 0.6) / 2
        stub = db.DBox(px - half, min(py, ty) - 0.16, px + half, max(py, ty) + 0.16)
        for other_net, other_layer, other in drawn:
            if other_layer == layer and other_net != net and stub.enlarged(0.14, 0.14).overlaps(other):
                sys.exit(f"stubs of {net} and {other_net} touch near {px:.2f}, {py:.2f}")
        drawn.append((net, layer, stub))
        out.box(layer, stub.left, min(py, ty), stub.right, max(py, ty))
        near = [vx for vx in vias.get((number, net), []) if abs(vx - px) < 0.6]
        if layer == "m1" and near:
            # a via of the same net is too close for a second one, so the stub joins it
            jog = db.DBox(min(px, near[0]) - 0.16, ty - 0.16, max(px, near[0]) + 0.16, ty + 0.16)
            for other_net, other_layer, other in drawn:
                if other_layer == "m1" and other_net != net and jog.enlarged(0.14, 0.14).overlaps(other):
                    sys.exit(f"a jog of {net} touches {other_net} near {px:.2f}, {ty:.2f}")
            drawn.append((net, "m1", jog))
            out.box("m1", jog.left, jog.bottom, jog.right, jog.top)
        elif layer == "m1":
            out.via1(px, ty)
            vias.setdefault((number, net), []).append(px)
        else:
            out.via3(px, ty)
            out.via2(px, ty)
        lo, hi = reach.get((number, net), (px, px))
        reach[(number, net)] = (min(lo, px), max(hi, px))

    # tracks, out to the spine where the net has one
    for (number, net), (lo, hi) in reach.items():
        ty = channels[number][net]
        if net in spine_x:
            sx = spine_x[net][0]
            lo = min(lo, sx)
            out.via2(sx, ty)
            spans.setdefault(net, []).append(ty)
        out.box("m2", lo - 0.15, ty - 0.15, hi + 0.15, ty + 0.15)

    # ring and rail ties
    for net, tx, ty in taps:
        sx = spine_x[net][0]
        out.via1(tx, ty)
        out.box("m2", sx, ty - 0.15, tx, ty + 0.15)
        out.via2(sx, ty)
        spans.setdefault(net, []).append(ty)

    for net, (sx, width) in spine_x.items():
        low, high = min(spans[net]), max(spans[net])
        out.box("m3", sx - width / 2, low - 0.25, sx + width / 2, high + 0.25)
        if net in PORTS:
            out.top.shapes(out.layer["m3label"]).insert(db.DText(net, db.DTrans(db.DVector(sx, (low + high) / 2))))


def draw_png(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(path, 900, 900)


if __name__ == "__main__":
    layout = build()
    layout.layout.write(GDS)
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    draw_png(PNG)
    print(f"wrote {os.path.relpath(GDS, ROOT)} and {os.path.relpath(PNG, ROOT)}")
