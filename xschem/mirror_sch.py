from pathlib import Path

NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
PITCH = 260
BODY_STUB = 110      # clear of the symbol's size text

# ROWS (y of each device and rail)
VDD_RAIL = -380
P_BOTTOM = -320      # PMOS bottom half-units, source on VDD
P_TOP = -220         # PMOS top half-units
P_BUS = -120         # PMOS drains
N_BUS = 120          # NMOS drains
N_TOP = 220
N_BOTTOM = 320
VSS_RAIL = 380
N_MIDDLE = 270       # self-cascode midpoints, shared within a group
P_MIDDLE = -270

# COLUMNS (x of each half-unit, name)
SUM_UNITS = [(0, "MS1"), (PITCH, "MS2")]
COPY_UNITS = [(3 * PITCH, "MK1"), (4 * PITCH, "MK2")]
DISCHARGE_UNITS = [((5 + k) * PITCH, f"MN{k + 1}") for k in range(4)]
DIODE_UNITS = [(3 * PITCH, "MP1"), (4 * PITCH, "MP2")]
CHARGE_UNITS = [((5 + k) * PITCH, f"MC{k + 1}") for k in range(4)]
PDN_X = -2 * PITCH
PDP_X = 2 * PITCH

lines = [
    "v {xschem version=3.4.7 file_version=1.2}",
    "G {}", "K {}", "V {}", "S {}", "E {}",
]
# Ports first, because their order here is the subcircuit's port order.
PORTS = ["SUM", "ICH", "IDIS", "PD", "PDB", "VDD", "VSS"]
port_lines = {}
vss_taps = []
vdd_taps = []


def wire(x1, y1, x2, y2):
    lines.append(f"N {x1} {y1} {x2} {y2} {{}}")


def text(x, y, words, size=0.2):
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def device(symbol, x, y, name, w, l):
    lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 "
                 f"model={Path(symbol).stem} spiceprefix=X}}")


def label(x, y, net, left=True):
    flip = 0 if left else 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{len(lines)} lab={net}}}")


def pin(symbol, x, y, net, flip=0):
    port_lines[net] = f"C {{{symbol}}} {x} {y} 0 {flip} {{name=p{PORTS.index(net) + 1} lab={net}}}"


def nmos_column(x, name, gate, diode=False):
    device(NMOS, x, N_TOP, name + "A", "8u", "1.5u")
    device(NMOS, x, N_BOTTOM, name + "B", "2u", "2u")
    drain = x + 20
    wire(drain, N_BUS, drain, N_TOP - 30)
    wire(drain, N_TOP + 30, drain, N_MIDDLE)
    wire(drain, N_MIDDLE, drain, N_BOTTOM - 30)
    wire(drain, N_BOTTOM + 30, drain, VSS_RAIL)
    vss_taps.append(drain)
    # shared gate
    middle = N_TOP + 20      # clear of the midpoint wire
    wire(x - 20, N_TOP, x - 20, middle)
    wire(x - 20, middle, x - 20, N_BOTTOM)
    if diode:
        wire(x - 20, N_BUS, x - 20, N_TOP)
    else:
        label(x - 20, middle, gate)
    for y in (N_TOP, N_BOTTOM):
        wire(drain, y, drain + BODY_STUB, y)
        label(drain + BODY_STUB, y, "VSS", left=False)


def pmos_column(x, name):
    device(PMOS, x, P_BOTTOM, name + "B", "5u", "2u")
    device(PMOS, x, P_TOP, name + "A", "20u", "0.5u")
    drain = x + 20
    wire(drain, VDD_RAIL, drain, P_BOTTOM - 30)
    vdd_taps.append(drain)
    wire(drain, P_BOTTOM + 30, drain, P_MIDDLE)
    wire(drain, P_MIDDLE, drain, P_TOP - 30)
    wire(drain, P_TOP + 30, drain, P_BUS)
    middle = P_BOTTOM + 35   # clear of the names and the midpoint wire
    wire(x - 20, P_BOTTOM, x - 20, middle)
    wire(x - 20, middle, x - 20, P_TOP)
    label(x - 20, middle, "VP")
    for y in (P_TOP, P_BOTTOM):
        wire(drain, y, drain + BODY_STUB, y)
        label(drain + BODY_STUB, y, "VDD", left=False)


def bus(xs, y):
    for left, right in zip(xs, xs[1:]):
        wire(left, y, right, y)


def middles(units, y):
    bus([x + 20 for x, _ in units], y)


# SUMMING DIODE
for x, name in SUM_UNITS:
    nmos_column(x, name, "SUM", diode=(name == "MS1"))
sum_drains = [x + 20 for x, _ in SUM_UNITS]
bus([PDN_X + 20, SUM_UNITS[0][0] - 20] + sum_drains, N_BUS)
wire(PDN_X - 120, N_BUS, PDN_X + 20, N_BUS)
pin("iopin.sym", PDN_X - 120, N_BUS, "SUM")
text(-40, N_BOTTOM + 90, "summing diode, 2 half-units")

# POWER-DOWN SWITCHES
device(NMOS, PDN_X, N_TOP, "MPDN", "1u", "0.45u")
wire(PDN_X + 20, N_BUS, PDN_X + 20, N_TOP - 30)
wire(PDN_X + 20, N_TOP + 30, PDN_X + 20, VSS_RAIL)
vss_taps.append(PDN_X + 20)
wire(PDN_X + 20, N_TOP, PDN_X + 50, N_TOP)
wire(PDN_X + 50, N_TOP, PDN_X + 50, VSS_RAIL)
vss_taps.append(PDN_X + 50)
wire(PDN_X - 120, N_TOP, PDN_X - 20, N_TOP)
pin("ipin.sym", PDN_X - 120, N_TOP, "PD")
text(PDN_X - 100, N_TOP + 50, "small, leakage only")

device(PMOS, PDP_X, P_TOP, "MPDP", "1u", "0.45u")
wire(PDP_X + 20, VDD_RAIL, PDP_X + 20, P_TOP - 30)
vdd_taps.append(PDP_X + 20)
wire(PDP_X + 20, P_TOP, PDP_X + 50, P_TOP)
wire(PDP_X + 50, P_TOP, PDP_X + 50, VDD_RAIL)
vdd_taps.append(PDP_X + 50)
wire(PDP_X + 20, P_TOP + 30, PDP_X + 20, 0)
wire(PDP_X - 100, P_TOP, PDP_X - 20, P_TOP)
pin("ipin.sym", PDP_X - 100, P_TOP, "PDB")
text(PDP_X - 80, P_TOP + 50, "small, leakage only")

# COPY INTO THE PMOS DIODE
for x, name in COPY_UNITS:
    nmos_column(x, name, "SUM")
for x, name in DIODE_UNITS:
    pmos_column(x, name)
vp_columns = [x + 20 for x, _ in COPY_UNITS]
for drain in vp_columns:
    wire(drain, N_BUS, drain, 0)
    wire(drain, 0, drain, P_BUS)
bus([PDP_X + 20] + vp_columns, 0)
label(vp_columns[-1] + 40, 0, "VP", left=False)
wire(vp_columns[-1], 0, vp_columns[-1] + 40, 0)
text(COPY_UNITS[0][0] - 40, N_BOTTOM + 90, "copy, 2 half-units, 1:1")
text(DIODE_UNITS[0][0] - 40, VDD_RAIL - 80, "VP diode, 2 half-units")

# DISCHARGE SOURCE
for x, name in DISCHARGE_UNITS:
    nmos_column(x, name, "SUM")
idis_drains = [x + 20 for x, _ in DISCHARGE_UNITS]
bus(idis_drains + [idis_drains[-1] + 160], N_BUS)
pin("opin.sym", idis_drains[-1] + 160, N_BUS, "IDIS")
text(DISCHARGE_UNITS[0][0] - 40, N_BOTTOM + 90, "discharge, 4 half-units, 1:2")

# CHARGE SOURCE
for x, name in CHARGE_UNITS:
    pmos_column(x, name)
ich_drains = [x + 20 for x, _ in CHARGE_UNITS]
bus(ich_drains + [ich_drains[-1] + 160], P_BUS)
pin("opin.sym", ich_drains[-1] + 160, P_BUS, "ICH")
text(CHARGE_UNITS[0][0] - 40, VDD_RAIL - 80, "charge, 4 half-units, 1:2")

# SIZES
text(-360, P_TOP - 10, "top 20u/0.5u, 2.5x NMOS width")
text(-360, P_BOTTOM - 10, "bottom 5u/2u, long for matching")
text(PDN_X + 120, N_TOP - 10, "top 8u/1.5u, long for copy at 0.35 uA")
text(PDN_X + 120, N_BOTTOM - 10, "bottom 2u/2u, long for matching")
text(PDN_X - 120, VDD_RAIL - 140, "SELF-CASCODE MIRRORS", 0.4)
text(PDN_X - 120, VDD_RAIL - 100, "generated by xschem/mirror_sch.py", 0.2)

# RAILS
left = PDN_X - 120
bus([left] + sorted(set(vdd_taps)), VDD_RAIL)
pin("iopin.sym", left, VDD_RAIL, "VDD")
bus([left] + sorted(set(vss_taps)), VSS_RAIL)
pin("iopin.sym", left, VSS_RAIL, "VSS")

# MIDPOINTS
middles(SUM_UNITS, N_MIDDLE)
middles(COPY_UNITS, N_MIDDLE)
middles(DISCHARGE_UNITS, N_MIDDLE)
middles(DIODE_UNITS, P_MIDDLE)
middles(CHARGE_UNITS, P_MIDDLE)

lines[6:6] = [port_lines[net] for net in PORTS]
Path(__file__).with_name("mirror.sch").write_text("\n".join(lines) + "\n")
