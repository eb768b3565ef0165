#!/usr/bin/env python3
# Ring oscillator layout
import argparse
import os
import re
import sys

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")

# GDS layers of the kit (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN_DATATYPE = 2

STAGES = 3
BITS = 5

# Rows of the block, bottom to top (um)
BAND_Y = [0.5 + bit for bit in range(BITS)]
VSS_RAIL = (5.4, 6.2)
PTAP = (5.5, 6.1)
NMOS_POLY_BAR = (6.55, 6.85)
NMOS_Y = 7.2
NMOS_DRAIN_BAR = (12.9, 13.3)
NWELL_Y = (14.0, 23.0)
PMOS_DRAIN_BAR = (14.6, 15.0)
PMOS_POLY_BAR = (15.35, 15.65)
PMOS_Y = 16.0
KEEPER_Y = 17.0
VREG_RAIL = (21.8, 22.6)
NTAP = (21.9, 22.5)
TOP_BUS = (22.2, 24.0)
OUTPUT_STACK_Y = 23.1
PLATE_STACK_Y = 23.8
MIM_Y = 25.0
FORWARD_Y = 9.5
RETURN_Y = 10.5

# Columns (um)
INVERTER_WIDTH = 13.0
COLUMN_PITCH = 10.0
SWITCH_X = 2.2
TRUNK_X = 9.1
CAP_X = 3.6
STAGE_GAP = 3.0


def parse_ring(path):
    """Return the port list and a dict of device name to parameters."""
    ports = None
    devices = {}
    with open(path) as netlist:
        for line in netlist:
            line = line.split(";")[0].strip()
            if line.lower().startswith(".subckt"):
                ports = line.split()[2:]
                continue
            if not line or line.startswith(("*", ".")):
                continue
            if not line.startswith("X"):
                raise SystemExit(f"ring layout: {line.split()[0]} is no kit device and cannot be drawn")
            fields = line.split()
            params = {}
            for field in fields[1:]:
                if "=" in field:
                    key, value = field.split("=", 1)
                    params[key.lower()] = value
            model = [field for field in fields[1:] if "=" not in field][-1]
            params["model"] = model
            params["nodes"] = [field for field in fields[1:] if "=" not in field][:-1]
            devices[fields[0]] = params
    if ports is None:
        raise SystemExit(f"ring layout: no .subckt line in {path}")
    return ports, devices


def micron(value):
    """Convert a SPICE size such as 40u or 0.13u to um."""
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", value)
    if not match:
        raise SystemExit(f"ring layout: cannot read size {value}")
    scales = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    suffix = match.group(2).lower()[:1]
    if suffix not in scales:
        raise SystemExit(f"ring layout: cannot read size {value}")
    return float(match.group(1)) * scales[suffix]


class DeviceMaker:
    """Builds devices with the kit's PCells in KLayout and returns them as gdstk cells."""

    def __init__(self):
        sys.path.append(KLAYOUT_PYTHON)
        sys.path.append(os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python"))
        import klayout.db as db

        # The kit's PCell library imports pya, which the standalone module names klayout.db.
        sys.modules.setdefault("pya", db)
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = db
        self.layout = db.Layout()
        self.cells = {}

    def make(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"ring layout: the kit has no PCell {kind}")
            self.cells[key] = cell
        return self.cells[key]

    def to_gdstk(self):
        """Copy every PCell variant, flattened, into a gdstk cell."""
        cells = {}
        for key, cell in self.cells.items():
            flat = gdstk.Cell(f"device{len(cells)}")
            for layer_index in self.layout.layer_indexes():
                info = self.layout.get_info(layer_index)
                shapes = cell.begin_shapes_rec(layer_index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_polygon() or shape.is_box() or shape.is_path():
                        polygon = shape.polygon.transformed(shapes.trans())
                        points = [(point.x * self.layout.dbu, point.y * self.layout.dbu)
                                  for point in polygon.each_point_hull()]
                        flat.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                    shapes.next()
            cells[key] = flat
        return cells


class Ring:
    def __init__(self, devices, maker):
        self.devices = devices
        self.maker = maker
        self.top = gdstk.Cell("ring")
        self.placements = []

    # Geometry helpers

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_stack(self, x, y, bottom, top):
        """Stack vias from Metal<bottom> to Metal<top> at one point."""
        metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
        vias = [VIA1, VIA2, VIA3, VIA4]
        for level in range(bottom, top):
            self.square(vias[level - 1], x, y, 0.19)
        for level in range(bottom, top + 1):
            size = 0.62 if level == 5 else 0.4
            self.square(metals[level - 1], x, y, size)

    def place(self, key, x, y):
        self.placements.append((key, x, y))

    def device(self, name):
        if name not in self.devices:
            raise SystemExit(f"ring layout: no device {name} in the netlist")
        return self.devices[name]

    def mos(self, name, x, y):
        params = self.device(name)
        width = micron(params["w"])
        length = micron(params["l"])
        fingers = int(params.get("ng", "1"))
        kind = "pmos" if "pmos" in params["model"] else "nmos"
        key = (kind, tuple(sorted({"w": width * 1e-6, "l": length * 1e-6, "ng": fingers}.items())))
        self.maker.make(kind, w=width * 1e-6, l=length * 1e-6, ng=fingers)
        self.place(key, x, y)
        return width / fingers, fingers

    def cap(self, name, x, y):
        params = self.device(name)
        # The MIM edges must lie on the 5 nm grid, so sizes go to 10 nm (0.04% on the LSB).
        width = round(micron(params["w"]) * 100) / 100
        length = round(micron(params["l"]) * 100) / 100
        key = ("cmim", tuple(sorted({"w": width * 1e-6, "l": length * 1e-6}.items())))
        self.maker.make("cmim", w=width * 1e-6, l=length * 1e-6)
        self.place(key, x, y)
        return width, length

    # Transistors with their gate and strap wiring

    def fingers_with_bar(self, x, y, finger_width, fingers, bar):
        """Join the gates by a poly bar below the channel, with a contact at the left."""
        for finger in range(fingers):
            gate_x = x + 0.34 + 0.51 * finger
            self.rect(GATPOLY, gate_x, bar[0], gate_x + 0.13, y - 0.1)
        last = x + 0.34 + 0.51 * (fingers - 1) + 0.13
        self.rect(GATPOLY, x - 0.85, bar[0], last, bar[1])
        middle = (bar[0] + bar[1]) / 2
        self.square(CONT, x - 0.65, middle, 0.16)
        self.rect(METAL1, x - 0.85, middle - 0.2, x - 0.45, middle + 0.2)
        self.square(VIA1, x - 0.65, middle, 0.19)
        return x - 0.65, middle

    def strips(self, x, fingers, parity, y0, y1):
        """Extend the source (parity 0) or drain (parity 1) strips of Metal1 from y0 to y1."""
        for strip in range(parity, fingers + 1, 2):
            strip_x = x + 0.07 + 0.51 * strip
            self.rect(METAL1, strip_x, y0, strip_x + 0.16, y1)

    def switch_column(self, stage, bit, column_x):
        """Switch, keeper and bank capacitor of one bit."""
        switch_x = column_x + SWITCH_X
        finger_width, fingers = self.mos(f"Xms{stage}_{bit}", switch_x, NMOS_Y)
        if 0.51 * fingers + 0.3 > COLUMN_PITCH - 1.2:
            raise SystemExit(f"ring layout: Xms{stage}_{bit} with {fingers} fingers does not fit its column")
        gate_x, _ = self.fingers_with_bar(switch_x, NMOS_Y, finger_width, fingers, NMOS_POLY_BAR)
        self.strips(switch_x, fingers, 0, VSS_RAIL[0], NMOS_Y + 0.1)
        self.strips(switch_x, fingers, 1, NMOS_Y + finger_width - 0.1, NMOS_DRAIN_BAR[1])
        trunk_x = column_x + TRUNK_X
        self.rect(METAL1, switch_x + 0.58, NMOS_DRAIN_BAR[0], trunk_x + 0.2, NMOS_DRAIN_BAR[1])
        self.square(VIA1, trunk_x, sum(NMOS_DRAIN_BAR) / 2, 0.19)

        # keeper, gate above the channel
        keeper_x = gate_x - 1.37
        self.mos(f"Xmh{stage}_{bit}", keeper_x, KEEPER_Y)
        self.rect(GATPOLY, keeper_x + 1.22, KEEPER_Y + 0.3, keeper_x + 1.52, KEEPER_Y + 1.0)
        self.square(CONT, gate_x, KEEPER_Y + 0.85, 0.16)
        self.rect(METAL1, gate_x - 0.2, KEEPER_Y + 0.65, gate_x + 0.2, KEEPER_Y + 1.05)
        self.square(VIA1, gate_x, KEEPER_Y + 0.85, 0.19)
        self.rect(METAL1, keeper_x + 0.07, KEEPER_Y + 0.02, keeper_x + 0.23, VREG_RAIL[0] + 0.1)
        self.rect(METAL1, keeper_x + 2.51, KEEPER_Y + 0.02, trunk_x + 0.2, KEEPER_Y + 0.28)
        self.square(VIA1, trunk_x, KEEPER_Y + 0.15, 0.19)

        # band line to both gates
        band_y = BAND_Y[bit]
        self.rect(METAL2, gate_x - 0.15, band_y - 0.2, gate_x + 0.15, KEEPER_Y + 1.05)
        self.square(VIA2, gate_x, band_y, 0.19)

        # bottom plate trunk
        self.rect(METAL2, trunk_x - 0.15, NMOS_DRAIN_BAR[0], trunk_x + 0.15, PLATE_STACK_Y + 0.2)
        self.via_stack(trunk_x, PLATE_STACK_Y, 2, 5)
        self.rect(METAL5, trunk_x - 0.31, PLATE_STACK_Y - 0.2, trunk_x + 0.31, MIM_Y - 0.5)
        self.cap_with_top(f"Xc{stage}_{bit}", column_x + CAP_X)

    def cap_with_top(self, name, cap_x):
        width, length = self.cap(name, cap_x, MIM_Y)
        self.rect(TOPMETAL1, cap_x + 0.48, TOP_BUS[0], cap_x + width - 0.48, MIM_Y + 0.5)
        return width, length

    def fixed_column(self, stage, column_x):
        trunk_x = column_x + TRUNK_X
        self.square(VIA1, trunk_x, sum(VSS_RAIL) / 2, 0.19)
        self.rect(METAL2, trunk_x - 0.15, VSS_RAIL[0], trunk_x + 0.15, PLATE_STACK_Y + 0.2)
        self.via_stack(trunk_x, PLATE_STACK_Y, 2, 5)
        self.rect(METAL5, trunk_x - 0.31, PLATE_STACK_Y - 0.2, trunk_x + 0.31, MIM_Y - 0.5)
        self.cap_with_top(f"Xcf{stage}", column_x + CAP_X)

    def inverter(self, stage, inverter_x):
        """Inverter of one stage; returns the x of its gate trunk and of its output trunk."""
        nmos_x = inverter_x + 1.0
        finger_width, fingers = self.mos(f"Xmn{stage}", nmos_x, NMOS_Y)
        gate_x, _ = self.fingers_with_bar(nmos_x, NMOS_Y, finger_width, fingers, NMOS_POLY_BAR)
        self.strips(nmos_x, fingers, 0, VSS_RAIL[0], NMOS_Y + 0.1)
        self.strips(nmos_x, fingers, 1, NMOS_Y + finger_width - 0.1, NMOS_DRAIN_BAR[1])
        nmos_right = nmos_x + 0.51 * fingers + 0.3

        pmos_finger, pmos_fingers = self.mos(f"Xmp{stage}", nmos_x, PMOS_Y)
        self.fingers_with_bar(nmos_x, PMOS_Y, pmos_finger, pmos_fingers, PMOS_POLY_BAR)
        self.strips(nmos_x, pmos_fingers, 0, PMOS_Y + pmos_finger - 0.1, VREG_RAIL[0] + 0.1)
        self.strips(nmos_x, pmos_fingers, 1, PMOS_DRAIN_BAR[0], PMOS_Y + 0.1)
        pmos_right = nmos_x + 0.51 * pmos_fingers + 0.3

        # join the drains and take the output up to the top plates
        output_x = pmos_right + 0.8
        if output_x + 0.6 > inverter_x + INVERTER_WIDTH:
            raise SystemExit(f"ring layout: Xmp{stage} with {pmos_fingers} fingers does not fit its column")
        self.rect(METAL1, nmos_x + 0.58, NMOS_DRAIN_BAR[0], nmos_right + 0.5, NMOS_DRAIN_BAR[1])
        self.rect(METAL1, nmos_right + 0.1, NMOS_DRAIN_BAR[0], nmos_right + 0.5, PMOS_DRAIN_BAR[1])
        self.rect(METAL1, nmos_x + 0.58, PMOS_DRAIN_BAR[0], output_x + 0.2, PMOS_DRAIN_BAR[1])
        self.square(VIA1, output_x, sum(PMOS_DRAIN_BAR) / 2, 0.19)
        self.rect(METAL2, output_x - 0.15, FORWARD_Y - 0.2, output_x + 0.15, OUTPUT_STACK_Y + 0.2)
        self.via_stack(output_x, OUTPUT_STACK_Y, 2, 5)
        self.square(TOPVIA1, output_x, OUTPUT_STACK_Y, 0.42)

        # gate trunk joining both gate contacts
        self.rect(METAL2, gate_x - 0.15, NMOS_POLY_BAR[0] - 0.05, gate_x + 0.15,
                  PMOS_POLY_BAR[1] + 0.05)
        return gate_x, output_x

    def draw(self):
        stage_width = INVERTER_WIDTH + (BITS + 1) * COLUMN_PITCH + STAGE_GAP
        total_width = STAGES * stage_width
        gates = []
        outputs = []
        for stage in range(1, STAGES + 1):
            stage_x = (stage - 1) * stage_width
            gate_x, output_x = self.inverter(stage, stage_x)
            gates.append(gate_x)
            outputs.append(output_x)
            fixed_x = stage_x + INVERTER_WIDTH
            self.fixed_column(stage, fixed_x)
            for bit in range(BITS):
                self.switch_column(stage, bit, fixed_x + (bit + 1) * COLUMN_PITCH)
            last_cap = fixed_x + BITS * COLUMN_PITCH + CAP_X + 6.0
            self.rect(TOPMETAL1, output_x - 0.9, TOP_BUS[0], last_cap - 0.48, TOP_BUS[1])

        # stage to stage: each output to the next gate, the last back to the first
        for stage in range(STAGES):
            target = gates[(stage + 1) % STAGES]
            wire_y = FORWARD_Y if stage < STAGES - 1 else RETURN_Y
            self.square(VIA2, outputs[stage], wire_y, 0.19)
            self.square(VIA2, target, wire_y, 0.19)
            self.rect(METAL3, min(outputs[stage], target) - 0.2, wire_y - 0.2,
                      max(outputs[stage], target) + 0.2, wire_y + 0.2)
        last_output = outputs[-1]
        self.rect(METAL2, last_output - 0.15, RETURN_Y - 0.2, last_output + 0.15, FORWARD_Y)

        # rails, taps, well and band lines across the block
        right = total_width - STAGE_GAP
        self.rect(METAL1, 0, VSS_RAIL[0], right, VSS_RAIL[1])
        self.rect(ACTIV, 0.1, PTAP[0], right - 0.1, PTAP[1])
        self.rect(PSD, 0.07, PTAP[0] - 0.03, right - 0.07, PTAP[1] + 0.03)
        self.rect(METAL1, 0, VREG_RAIL[0], right, VREG_RAIL[1])
        self.rect(ACTIV, 0.1, NTAP[0], right - 0.1, NTAP[1])
        self.rect(NWELL, -0.3, NWELL_Y[0], right + 0.3, NWELL_Y[1])
        contact_x = 0.3
        while contact_x + 0.16 < right - 0.2:
            self.rect(CONT, contact_x, sum(PTAP) / 2 - 0.08, contact_x + 0.16, sum(PTAP) / 2 + 0.08)
            self.rect(CONT, contact_x, sum(NTAP) / 2 - 0.08, contact_x + 0.16, sum(NTAP) / 2 + 0.08)
            contact_x += 1.0
        for band_y in BAND_Y:
            self.rect(METAL3, -2.0, band_y - 0.2, right, band_y + 0.2)

        # ports
        self.port(METAL1, "vss", 0.5, VSS_RAIL)
        self.port(METAL1, "vreg", 0.5, VREG_RAIL)
        for bit, band_y in enumerate(BAND_Y):
            self.port(METAL3, f"band{bit}", -1.5, (band_y - 0.2, band_y + 0.2))
        self.port(METAL2, "out", last_output, (FORWARD_Y - 0.2, FORWARD_Y + 0.2),
                  width=0.3)

    def port(self, layer, name, x, span, width=0.8):
        pin = (layer[0], PIN_DATATYPE)
        self.rect(pin, x - width / 2, span[0], x + width / 2, span[1])
        self.top.add(gdstk.Label(name, (x, sum(span) / 2), layer=layer[0], texttype=PIN_DATATYPE))

    def finish(self):
        """Copy the device geometry into the flat top cell."""
        cells = self.maker.to_gdstk()
        for key, x, y in self.placements:
            self.top.add(gdstk.Reference(cells[key], (x, y)))
        self.top.flatten()
        return self.top


def main():
    parser = argparse.ArgumentParser(description="draw the ring of ip/ring.spice")
    parser.add_argument("--netlist", default="ip/ring.spice")
    parser.add_argument("--out", default="build/layout/ring.gds")
    args = parser.parse_args()

    print(f"ring layout: reading {args.netlist}")
    ports, devices = parse_ring(args.netlist)
    ring = Ring(devices, DeviceMaker())
    ring.draw()
    top = ring.finish()

    # check every port is labelled
    labels = {label.text for label in top.labels}
    missing = [port for port in ports if port not in labels]
    if missing:
        raise SystemExit(f"ring layout: ports without a label: {' '.join(missing)}")

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library = gdstk.Library("shrike", unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"ring layout: wrote {args.out}, {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{len(ring.placements)} devices")


if __name__ == "__main__":
    main()
