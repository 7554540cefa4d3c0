# lclayout technology file for SG13G2 rows

import math
from dataclasses import dataclass
from pathlib import Path

from kuballast import kit

# lclayout's own layer names, mapped to the kit's drawing layers
OUTPUT_LAYERS = {
    "l_ndiffusion": "Activ.drawing",
    "l_pdiffusion": "Activ.drawing",
    "l_poly": "GatPoly.drawing",
    "l_ndiff_contact": "Cont.drawing",
    "l_pdiff_contact": "Cont.drawing",
    "l_poly_contact": "Cont.drawing",
    "l_metal1": "Metal1.drawing",
    "l_metal1_label": "Metal1.text",
    "l_metal1_pin": "Metal1.pin",
    "l_abutment_box": None,
}

# routing tracks between the rail centres, by count
ROW_TRACKS = 10


class TechError(Exception):
    pass


@dataclass(frozen=True)
class RowTech:
    """Every number of the technology file, in database units."""
    dbu_um: float
    site_width: int
    row_height: int
    gate_pitch: int
    transistor_offset: int
    max_nmos_width: int
    max_pmos_width: int
    vss_rail_top: int
    vdd_rail_bottom: int
    rail_width: int
    rules: dict

    def um(self, value: int) -> float:
        return round(value * self.dbu_um, 6)


def _to_dbu(value_um: float, dbu_um: float) -> int:
    return int(round(value_um / dbu_um))


def row_tech(kit_name: str = kit.DEFAULT_KIT) -> RowTech:
    dbu = kit.gds_dbu(kit_name)
    geometry = kit.row_geometry(kit_name)
    edges = kit.row_edges(kit_name)

    def rule(name: str) -> int:
        return _to_dbu(kit.rule(name, kit_name), dbu)

    names = [
        "Act_a", "Act_b", "Gat_a", "Gat_b", "Gat_c", "Gat_d",
        "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
        "M1_a", "M1_b", "M1_c1", "V1_a", "NW_c", "NW_d", "pSD_c", "pSD_d", "pSD_i", "pSD_j",
        "grid",
    ]
    rules = {name: rule(name) for name in names}
    rules["M1_d"] = kit.rule("M1_d", kit_name)

    site = _to_dbu(geometry.site_width, dbu)
    height = _to_dbu(geometry.row_height, dbu)

    # round the contacted gate pitch up to a third of a site, so three columns fill two sites
    contacted = rules["Gat_a"] + 2 * rules["Cnt_f"] + rules["Cnt_a"]
    step = site // 3
    if step * 3 != site or step % 2:
        raise TechError(f"site width {geometry.site_width} um does not split into three even steps")
    gate_pitch = math.ceil(contacted / step) * step

    # keep diffusion, gate ends and contact metal clear of the tie strips and rails
    tie_top = _to_dbu(edges.tie_vss[1], dbu)
    rail_top = _to_dbu(geometry.vss_rail[1], dbu)
    psd_tie_top = _to_dbu(edges.psd_tie[2], dbu)
    psd_pmos_top = _to_dbu(edges.psd_pmos[2], dbu)
    offset = max(
        tie_top + rules["Act_b"],
        tie_top + rules["Gat_d"] + rules["Gat_c"],
        psd_tie_top + rules["pSD_d"],
        psd_tie_top + rules["pSD_j"],
        height - psd_pmos_top + rules["pSD_i"],
        rail_top + rules["M1_b"] + rules["M1_c1"] - rules["Cnt_c"],
    )
    tie_bottom_top = height - _to_dbu(edges.tie_vdd[0], dbu)
    rail_bottom_top = height - _to_dbu(geometry.vdd_rail[0], dbu)
    if (tie_bottom_top, rail_bottom_top) != (tie_top, rail_top):
        raise TechError("the kit's VDD and VSS strips are not mirror images; one offset cannot serve both")

    # lclayout centres its rails on the row's edges
    rail_width = rail_top - _to_dbu(geometry.vss_rail[0], dbu)
    if rail_top * 2 != rail_width or _to_dbu(geometry.vdd_rail[1], dbu) - height != rail_width // 2:
        raise TechError("the kit's rails are not centred on the row's edges")

    nwell_bottom = _to_dbu(edges.nwell[1], dbu)
    max_nmos = nwell_bottom - rules["NW_d"] - offset
    max_pmos = height - offset - (nwell_bottom + rules["NW_c"])
    return RowTech(dbu, site, height, gate_pitch, offset, max_nmos, max_pmos,
                   rail_top, _to_dbu(geometry.vdd_rail[0], dbu), rail_width, rules)


def render(tech: RowTech, kit_name: str = kit.DEFAULT_KIT) -> str:
    r = tech.rules
    layers = {key: kit.layer(name, kit_name) for key, name in OUTPUT_LAYERS.items() if name}
    layers["l_abutment_box"] = kit.boundary_layer(kit_name)
    output_map = ",\n".join(f"    {key}: {value}" for key, value in layers.items())

    # make contact pads on poly large enough for the Metal1 minimum area
    pad = math.ceil(math.sqrt(r["M1_d"]) / tech.dbu_um)
    poly_pad_enclosure = max(r["M1_c1"], math.ceil((pad - r["Cnt_a"]) / 2))

    pitch_x = tech.gate_pitch // 2
    wire = r["M1_a"]
    # centre the tracks on the gap between the devices, where gate contacts go
    step = 2 * r["grid"]
    pitch_y = tech.row_height // ROW_TRACKS // step * step
    middle = (tech.transistor_offset + tech.max_nmos_width + tech.row_height
              - tech.transistor_offset - tech.max_pmos_width) // 2 // step * step
    # add one track inside each rail, so the router can reach the rails
    vss_track = (tech.vss_rail_top - wire // 2) // step * step
    vdd_track = -((-tech.vdd_rail_bottom - wire // 2) // step) * step
    clearance = r["M1_a"] + r["M1_b"]
    ys = [vss_track, vdd_track]
    ys += [y for y in range(middle % pitch_y, tech.row_height, pitch_y)
           if vss_track + clearance <= y <= vdd_track - clearance]
    ys = sorted(ys)
    contacts = ["l_ndiff_contact", "l_pdiff_contact", "l_poly_contact"]
    contact_spacing = "\n".join(
        f"    ({a}, {b}): {r['Cnt_b']},"
        for i, a in enumerate(contacts) for b in contacts[i:]
    )

    return f'''# lclayout technology file for {kit_name} rows of {tech.um(tech.row_height)} um
# Generated by kuballast.rowcells.techfile from the kit's LEF, GDS and DRC rule values; do not edit.

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

db_unit = {tech.dbu_um * 1e-6!r}
transistor_channel_width_sizing = 1.0

output_map = {{
{output_map},
}}
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

routing_layers = {{
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
}}

min_spacing = {{
    (l_ndiffusion, l_ndiffusion): {r["Act_b"]},
    (l_ndiffusion, l_pdiffusion): {r["Act_b"]},
    (l_pdiffusion, l_pdiffusion): {r["Act_b"]},
    (l_poly, l_poly): {r["Gat_b"]},
    (l_poly, l_ndiffusion): {r["Gat_d"]},
    (l_poly, l_pdiffusion): {r["Gat_d"]},
    (l_poly, l_ndiff_contact): {r["Cnt_f"]},
    (l_poly, l_pdiff_contact): {r["Cnt_f"]},
    (l_poly_contact, l_ndiffusion): {r["Cnt_e"]},
    (l_poly_contact, l_pdiffusion): {r["Cnt_e"]},
{contact_spacing}
    (l_metal1, l_metal1): {r["M1_b"]},
    (l_nwell, l_nwell): 0,
    (l_nwell, l_pwell): 0,
    # keep gates and their contacts off the tie strips drawn later
    (l_poly, l_border_vertical): {tech.transistor_offset - r["Gat_c"]},
    (l_poly_contact, l_border_vertical): {tech.transistor_offset},
    # half spacings to the side edges, so that any two cells abut
    (l_metal1, l_border_horizontal): {(r["M1_b"] + 1) // 2},
    (l_poly, l_border_horizontal): {(r["Gat_b"] + 1) // 2},
    (l_ndiffusion, l_border_horizontal): {(r["Act_b"] + 1) // 2},
    (l_pdiffusion, l_border_horizontal): {(r["Act_b"] + 1) // 2},
}}

pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {{l_nwell}}

unit_cell_width = {tech.gate_pitch}
unit_cell_height = {tech.row_height}
gate_extension = {r["Gat_c"]}
transistor_offset_y = {tech.transistor_offset}

routing_grid_pitch_x = {pitch_x}
routing_grid_pitch_y = {pitch_y}
grid_offset_x = {pitch_x}
grid_offset_y = 0
grid_ys = {ys!r}

power_rail_width = {tech.rail_width}
minimum_gate_width_nfet = {r["Act_a"]}
minimum_gate_width_pfet = {r["Act_a"]}
minimum_pin_width = {wire}

wire_width = {{l_poly: {r["Cnt_a"]}, l_metal1: {wire}}}
wire_width_horizontal = {{l_poly: {r["Cnt_a"]}, l_metal1: {wire}}}
via_size = {{
    l_ndiff_contact: {r["Cnt_a"]},
    l_pdiff_contact: {r["Cnt_a"]},
    l_poly_contact: {r["Cnt_a"]},
    l_via1: {r["V1_a"]},
}}
minimum_width = {{l_poly: {r["Gat_a"]}, l_metal1: {r["M1_a"]}}}

minimum_enclosure = {{
    (l_ndiffusion, l_ndiff_contact): {r["Cnt_c"]},
    (l_pdiffusion, l_pdiff_contact): {r["Cnt_c"]},
    (l_poly, l_poly_contact): {r["Cnt_d"]},
    (l_metal1, l_ndiff_contact): {r["M1_c1"]},
    (l_metal1, l_pdiff_contact): {r["M1_c1"]},
    (l_metal1, l_poly_contact): {poly_pad_enclosure},
    (l_nwell, l_pdiffusion): {r["NW_c"]},
    (l_pplus, l_pdiff_contact): {r["pSD_c"]},
    (l_nplus, l_ndiff_contact): {r["pSD_c"]},
    # no room for lclayout's own well taps; the finishing step draws the kit's tie strips
    (l_nwell, l_nplus): {tech.row_height},
    (l_pwell, l_pplus): {tech.row_height},
}}

minimum_notch = {{
    l_ndiffusion: {r["Act_b"]},
    l_pdiffusion: {r["Act_b"]},
    l_metal1: {r["M1_b"]},
}}
min_area = {{l_metal1: {round(r["M1_d"] / tech.dbu_um ** 2)}}}

orientation_change_penalty = 100
weights_horizontal = {{l_poly: 2, l_metal1: 1}}
weights_vertical = {{l_poly: 2, l_metal1: 1}}
via_weights = {{
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
    (l_metal1, l_metal2): 10000,
}}
multi_via = {{(l_metal1, l_poly): 1}}
'''


def write(path: Path, kit_name: str = kit.DEFAULT_KIT) -> RowTech:
    tech = row_tech(kit_name)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(tech, kit_name))
    return tech
