import sys
from pathlib import Path

import click
from rich.console import Console
from rich.table import Table

from fukara import kit, layout, netlist, rings
from fukara.record import RecordError, load, write_atomic


def _fail(message: str) -> None:
    Console(stderr=True, highlight=False).print(f"fukara: {message}", markup=False, soft_wrap=True)
    sys.exit(2)


@click.group()
def main():
    """Sizing and views of current-mode folding front ends on IHP SG13G2."""


@main.group()
def build():
    """Write the netlist and layout of each cell from a sizing record."""


@build.command("folder")
@click.argument("record_path", metavar="RECORD", type=click.Path(path_type=Path))
@click.option("--cells", "cells_dir", default=Path("cells"), type=click.Path(path_type=Path),
              help="folder of the committed netlists")
@click.option("--build", "build_dir", default=Path("build/folder4"), type=click.Path(path_type=Path),
              help="folder of the layouts")
def build_folder(record_path: Path, cells_dir: Path, build_dir: Path):
    """Build the cells of the folder from RECORD."""
    try:
        record = load(record_path)
        text = netlist.copier4(record, record_path.as_posix())
        drawing = layout.copier4(record)
    except (RecordError, kit.KitError, layout.LayoutError) as error:
        _fail(str(error))
    netlist_path, layout_path = cells_dir / "copier4.spice", build_dir / "copier4.gds"
    write_atomic(netlist_path, text)
    layout.write_gds(drawing, layout_path)
    table = Table("cell", "netlist", "layout")
    table.add_row("copier4", str(netlist_path), str(layout_path))
    Console(highlight=False).print(table)


@main.command("rings")
@click.argument("gds_paths", metavar="GDS...", nargs=-1, required=True, type=click.Path(path_type=Path))
@click.option("--max-contact-gap", "max_gap_um", default=rings.MAX_CONTACT_GAP_UM, show_default=True,
              help="largest gap in um allowed between neighbouring contacts of a ring")
def check_rings(gds_paths, max_gap_um: float):
    """Check that every transistor of each cell lies in a closed guard ring tied to its supply.

    The cell of each GDS file is the cell named after the file.
    """
    passed = True
    for path in gds_paths:
        line, ok = rings.check_file(path, max_gap_um)
        click.echo(line)
        passed = passed and ok
    if not passed:
        sys.exit(1)
