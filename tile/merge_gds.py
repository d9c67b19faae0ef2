"""Merge the cell GDS into a routed omber12t tile."""

import argparse
import glob
import os
import sys
import time

import klayout.db as db

PIN_DATATYPE = 16
DRAWING_DATATYPE = 20


def platform_file(*parts):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("merge_gds: FLOW_HOME is not set; it must name the OpenROAD flow folder that holds "
                 "platforms/sky130hd")
    return os.path.join(flow_home, "platforms", "sky130hd", *parts)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_file", default="build/tile/6_final.def")
    parser.add_argument("--top", default="omber12t_tile")
    parser.add_argument("--tech", default=platform_file("sky130hd.lyt"))
    parser.add_argument("--tech-lef", default=platform_file("lef", "sky130_fd_sc_hd.tlef"))
    parser.add_argument("--lef", nargs="*", default=None,
                        help="cell and site LEF (default: lef/omber12t_site.lef and build/lef/*.lef)")
    parser.add_argument("--gds", nargs="*", default=None,
                        help="cell GDS (default: build/gds/*.gds)")
    parser.add_argument("--output", default="build/tile/6_final.gds")
    options = parser.parse_args()
    if options.lef is None:
        options.lef = ["lef/omber12t_site.lef"] + sorted(glob.glob("build/lef/*.lef"))
    if options.gds is None:
        options.gds = sorted(glob.glob("build/gds/*.gds"))
    return options


def main():
    start = time.monotonic()
    options = arguments()
    for path in [options.def_file, options.tech, options.tech_lef] + options.lef + options.gds:
        if not os.path.isfile(path):
            sys.exit(f"merge_gds: {path} not found")

    # routed tile from DEF
    technology = db.Technology()
    technology.load(options.tech)
    reader = technology.load_layout_options
    # KLayout looks for relative LEF paths next to the DEF
    lefs = [options.tech_lef] + options.lef
    reader.lefdef_config.lef_files = [os.path.abspath(path) for path in lefs]
    reader.lefdef_config.read_lef_with_def = True

    tile = db.Layout()
    tile.read(options.def_file, reader)
    top = tile.cell(options.top)
    if top is None:
        sys.exit(f"merge_gds: {options.top} is not in {options.def_file}")

    # cells from GDS in place of their LEF views
    lef_cells = {}
    for cell in tile.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            lef_cells[cell.name] = cell
            cell.clear()
    for path in options.gds:
        tile.read(path)

    # pin metal
    # The DEF reader puts IO pin shapes on the pin purpose (datatype 16) only,
    # and a route that stops short of the pin centre leaves the label off the
    # drawn metal. We copy the pin shapes to the drawing purpose (datatype 20)
    # so that every label sits on metal for both Magic and KLayout.
    for index in tile.layer_indexes():
        info = tile.get_info(index)
        if info.datatype == PIN_DATATYPE:
            drawing = tile.layer(info.layer, DRAWING_DATATYPE)
            top.shapes(drawing).insert(top.shapes(index), db.Shapes.SPolygons | db.Shapes.SBoxes)

    errors = 0
    for name, cell in lef_cells.items():
        if cell.is_empty():
            print(f"merge_gds: error: no GDS for cell {name}")
            errors += 1

    # write the top cell tree only
    merged = db.Layout()
    merged.dbu = tile.dbu
    merged.create_cell(options.top).copy_tree(top)
    for cell in merged.each_cell():
        if cell.name != options.top and cell.parent_cells() == 0:
            print(f"merge_gds: error: orphan cell {cell.name}")
            errors += 1
    if errors:
        sys.exit(1)

    os.makedirs(os.path.dirname(options.output) or ".", exist_ok=True)
    writer = db.SaveLayoutOptions()
    writer.gds2_write_timestamps = False
    merged.write(options.output, writer)
    seconds = time.monotonic() - start
    print(f"merge_gds: wrote {options.output} with {len(lef_cells)} cell GDS in {seconds:.2f} s")


if __name__ == "__main__":
    main()
