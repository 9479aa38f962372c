"""Decks of the timing-yield model"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import schedule as plan  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Loads of one wordline: the 16 other columns' access gates and 17 slices of wire
LOAD_COLUMNS = 16
WORDLINE_WIRE_FF = 17 * 1.46

# Bench timing in ns: a held read with precharge on, then a read from precharged bitlines
SUPPLY_RAMP_NS = 0.2
HELD_READ_NS = (0.5, 2.0)
CURRENT_WINDOW_NS = (1.7, 1.9)
PRECHARGE_OFF_NS = 2.4
READ_NS = 3.0
EDGE_NS = 0.1
READ_STOP_NS = 6.5
SWING_V = 0.1


def mismatch_header(header):
    """The corner's header with the MOS libraries switched to their mismatch sections."""
    lines, switched = [], 0
    for line in header.splitlines():
        match = re.match(r"(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+)(mos_\w+?)\s*$", line, re.I)
        if match and not match.group(2).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            switched += 1
        lines.append(line)
    if switched != 2:
        raise ValueError(f"the header names {switched} MOS libraries, two were expected")
    return "\n".join(lines) + "\n"


def pulse(start, stop):
    """Source levels for a bench input high from start to stop, with the kit's 100 ps edges."""
    return f"0 0 {start}n 0 {start + EDGE_NS:.2f}n {{vdd}} {stop}n {{vdd}} {stop + EDGE_NS:.2f}n 0"


def read_deck(header, netlist, stdcells, cell, samples, load_fF):
    """Reads of a stored 0 by independent cells, each with its own wordline, precharge and bitlines.

    The wordline first rises with precharge on, so that each precharge
    supply carries its cell's read current once the cell has settled. Then
    precharge turns off and the wordline rises again for a read from
    precharged bitlines. Both reads see the same mismatch draw.
    """
    held_start, held_stop = HELD_READ_NS
    lines = ["* Walspar read samples", header, f".include {netlist}", f".include {stdcells}", "",
             "* supply and shared edges",
             f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP_NS}n {{vdd}})",
             f"vs_pb s_pb 0 pwl({pulse(held_start, held_stop)} {READ_NS}n 0 {READ_NS + EDGE_NS:.2f}n {{vdd}})",
             "rs_pb s_pb pb_in 100",
             f"vs_pre s_pre 0 pwl(0 0 {PRECHARGE_OFF_NS}n 0 {PRECHARGE_OFF_NS + EDGE_NS:.2f}n {{vdd}})",
             "rs_pre s_pre pre_in 100", ""]
    for sample in range(samples):
        lines += [f"* sample {sample}",
                  f"xpb{sample} pb{sample} pb_in vdd 0 sg13g2_buf_1",
                  f"xpre_n{sample} pre_n{sample} pre_in vdd 0 sg13g2_buf_1",
                  f"xdriver{sample} vdd pb{sample} wl{sample} vdd 0 wordline_driver",
                  f"cwl{sample} wl{sample} 0 {WORDLINE_WIRE_FF:.2f}f"]
        lines += [f"xload{sample}_{column} vdd vdd wl{sample} vdd 0 bitcell_load" for column in range(LOAD_COLUMNS)]
        lines += [f"xcell{sample} bl{sample} blb{sample} wl{sample} vdd 0 {cell}",
                  f"vpre{sample} vdd pre{sample} 0",
                  f"xprecharge{sample} bl{sample} blb{sample} pre_n{sample} pre{sample} precharge",
                  f"cbl{sample} bl{sample} 0 {load_fF:.3f}f",
                  f"cblb{sample} blb{sample} 0 {load_fF:.3f}f",
                  f".ic v(xcell{sample}.q)=0 v(xcell{sample}.qb)={{vdd}} v(bl{sample})=0 v(blb{sample})=0", ""]
    lines += [".options method=gear reltol=1e-4", "",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    saves = []
    for sample in range(samples):
        vectors = f"v(wl{sample}) v(bl{sample}) v(blb{sample}) i(vpre{sample}) v(xcell{sample}.q)"
        lines.append(f"save {vectors}")
        saves.append(vectors)
    lines += [f"tran 5p {READ_STOP_NS}n uic"]
    lines += [f"wrdata waves.txt {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(header, netlist, stdcells, column_netlist, frequency_hz=1e6):
    """Bitline capacitance of the whole column, one cell of each kind and the precharge, by AC runs."""
    wordlines = " ".join("0" for _ in range(32))
    lines = ["* Walspar bitline capacitance", header, f".include {netlist}", f".include {stdcells}",
             f".include {column_netlist}", "",
             "vsupply vdd 0 {vdd}", "",
             "* whole column, precharge off, wordlines, sense and write enables low",
             "vcolumn bl_column 0 dc {vdd} ac 1",
             f"xcolumn bl_column vdd {wordlines} vdd 0 0 q 0 0 dout 0 0 0 vdd vdd vdd 0 column",
             "",
             "* one cell of each kind with its wordline low",
             "vcell bl_cell 0 dc {vdd} ac 1",
             "xcell bl_cell vdd 0 vdd 0 bitcell",
             "vreference bl_reference 0 dc {vdd} ac 1",
             "xreference bl_reference vdd 0 vdd 0 bitcell_reference",
             "",
             "* precharge off",
             "vprecharge bl_precharge 0 dc {vdd} ac 1",
             "xprecharge bl_precharge vdd vdd vdd precharge",
             "",
             ".control", "set num_threads=1",
             f"ac lin 1 {frequency_hz:g} {frequency_hz:g}",
             "let two_pi_f = 2 * pi * real(frequency)",
             "let column_ff = real(-imag(i(vcolumn))) / two_pi_f / 1e-15",
             "let cell_ff = real(-imag(i(vcell))) / two_pi_f / 1e-15",
             "let reference_ff = real(-imag(i(vreference))) / two_pi_f / 1e-15",
             "let precharge_ff = real(-imag(i(vprecharge))) / two_pi_f / 1e-15",
             "print column_ff cell_ff reference_ff precharge_ff",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slice_is_extracted(netlist_text):
    """Whether the netlist's column_slice is flat, as extracted, rather than the schematic's cell instances."""
    match = re.search(r"^\.subckt\s+column_slice\b(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise ValueError("the netlist holds no column_slice")
    return not re.search(r"^xcell0\s", match.group(1), re.I | re.M)


def flat_names(line):
    """An .ic or .save line with the column testbench's slice nets under their extracted names."""
    if not re.match(r"\.(ic|save)\b", line):
        return line
    return re.sub(r"v\(([^)]+)\)", lambda match: f"v({plan.extracted_name(match.group(1))})", line)


def column_bench_deck(header, netlist, stdcells):
    """The column testbench's circuit, for the sense time D at this corner.

    signoff maps the slice's schematic names to the extracted ones only in
    its own decks, so this deck inlines the stimulus and maps them itself
    when the netlist's slice is extracted.
    """
    body = (ROOT / "benches" / "column.sp").read_text().split("\n", 1)[1]
    extracted = slice_is_extracted(pathlib.Path(netlist).read_text())
    kept = []
    for line in body.splitlines():
        # The extracted slice comes with the listed cells
        if re.match(r"\.include\s+\$ROOT/spice/column_slice\.sp", line):
            continue
        stimulus = re.match(r"\.include\s+\$ROOT/(benches/column_stimulus\.sp)", line)
        if stimulus:
            lines = (ROOT / stimulus.group(1)).read_text().splitlines()
            kept += [flat_names(text) if extracted else text for text in lines]
            continue
        kept.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(["* Walspar column read for the sense time", header, f".include {netlist}",
                      f".include {stdcells}"] + kept) + "\n"
