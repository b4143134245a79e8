"""Writes xschem leaf schematics from a netlist-like description."""

PIN_OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "npn": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "two": {"P": (0, -30), "M": (0, 30)},
}

SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", "nmos"),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos"),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", "pmos"),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "pmos"),
    "npn13G2": ("sg13g2_pr/npn13G2.sym", "npn"),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", "two"),
    "rppd": ("sg13g2_pr/rppd.sym", "two"),
    "capa": ("capa.sym", "two"),
}

PITCH_X = 260
PITCH_Y = 220


class Sheet:
    def __init__(self, columns=8):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.columns = columns
        self.labels = 0
        self.slot = 0
        self.pins = 0

    def pin(self, kind, label):
        self.lines.append(f"C {{{kind}.sym}} -400 {self.pins * 30} 0 0 {{name=p{self.pins + 1} lab={label}}}")
        self.pins += 1

    def _label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def device(self, model, name, nets, note=None, **params):
        """Place one device at the next grid slot with a label on every pin."""
        symbol, kind = SYMBOLS[model]
        x = (self.slot % self.columns) * PITCH_X
        y = (self.slot // self.columns) * PITCH_Y
        self.slot += 1
        if kind in ("nmos", "pmos"):
            attributes = {"w": params.pop("w"), "l": params.pop("l"), "ng": params.pop("ng", 1), "m": params.pop("m", 1),
                          "model": model, "spiceprefix": "X"}
        elif kind == "npn":
            attributes = {"model": model, "spiceprefix": "X", "Nx": params.pop("Nx", 1)}
        elif model == "cap_cmim":
            attributes = {"model": model, "w": params.pop("w"), "l": params.pop("l"), "m": params.pop("m", 1), "spiceprefix": "X"}
        elif model == "rppd":
            attributes = {"w": params.pop("w"), "l": params.pop("l"), "model": model, "body": params.pop("body", "gnd"),
                          "spiceprefix": "X", "b": params.pop("b", 0), "m": params.pop("m", 1)}
        else:
            attributes = {"value": params.pop("value"), "m": 1}
        attributes.update(params)
        text = " ".join(f"{key}={value}" for key, value in attributes.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {text}}}")
        offsets = PIN_OFFSETS[kind]
        pin_names = list(offsets)
        if kind == "two":
            nets = dict(zip(pin_names, nets)) if not isinstance(nets, dict) else nets
        for pin, net in nets.items():
            dx, dy = offsets[pin]
            self._label(x + dx, y + dy, net)
        if note:
            self.lines.append(f"T {{{note}}} {x + 30} {y + 40} 0 0 0.15 0.15 {{}}")

    def text(self, note):
        x = 0
        y = -120 - 20 * sum(1 for line in self.lines if line.startswith("T {") and " -1" in line)
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
