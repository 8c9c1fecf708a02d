import sys
from pathlib import Path

import click
from rich.console import Console
from rich.table import Column, Table

from fukara import chars, kit, layout, netlist, predict, rings, size, spice
from fukara.record import RecordError, load, unit_of, write_atomic


def _fail(message: str, code: int = 2) -> None:
    Console(stderr=True, highlight=False, emoji=False).print(f"fukara: {message}", markup=False, soft_wrap=True)
    sys.exit(code)


def _drop(progress) -> None:
    # erase the bar and silence its console, since a progress display that stops on its own leaves the
    # bar, and a blank line when stderr is not a terminal, before the message
    progress.live.transient = True
    progress.live.stop()
    progress.console.quiet = True


@click.group()
def main():
    """Sizing and views of current-mode folding front ends on IHP SG13G2."""


@main.command("chars")
@click.option("--device", "devices", multiple=True, help="a device of the kit, both sg13_lv devices when left out")
@click.option("--corners", default=",".join(chars.DEFAULT_CORNERS), show_default=True,
              help="the models' sections, comma-separated, each run at its locked corner's temperature and supply")
@click.option("--out", "out_dir", default=Path("tables"), type=click.Path(path_type=Path), show_default=True,
              help="folder of the tables")
@click.option("--build", "build_dir", default=Path("build/chars"), type=click.Path(path_type=Path),
              show_default=True, help="folder of the ngspice runs, one folder a run")
@click.option("--jobs", type=click.IntRange(min=1), default=None,
              help="ngspice runs at once, at most the cores of this machine (the default)")
def chars_command(devices, corners: str, out_dir: Path, build_dir: Path, jobs: int | None):
    """Write gm/ID, ID/W, gds/ID, Cgg/W and vdsat tables of each device at each corner."""
    devices = list(devices) or list(kit.DEVICES)
    sections = [name.strip() for name in corners.split(",") if name.strip()]
    try:
        chars.check(devices, sections)
    except (chars.CharsError, kit.KitError) as error:
        _fail(f"{error}; no table was written")
    command = "fukara chars " + " ".join(
        [f"--device {device}" for device in devices] + [f"--corners {','.join(sections)}"])
    from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn
    columns = (TextColumn("{task.description}"), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn())
    with Progress(*columns, console=Console(stderr=True, emoji=False)) as progress:
        task = progress.add_task("chars runs", total=len(devices) * len(sections))

        def done(item):
            progress.update(task, advance=1, description=f"chars runs, last {item[0]} {item[1]}")

        try:
            paths = chars.run(devices, sections, out_dir, build_dir, command, jobs, done)
        except (chars.CharsError, spice.SpiceError, kit.KitError) as error:
            _drop(progress)
            _fail(f"{error}; no table was written")
        except KeyboardInterrupt:
            _drop(progress)
            _fail("chars was interrupted; no table was written", 130)
    table = Table("table", "points")
    for path in paths:
        table.add_row(str(path), str(sum(1 for _ in path.open()) - 2))
    Console(highlight=False, emoji=False).print(table)


CURRENT_UNITS_UA = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def _microamps(name: str, text: str) -> float:
    """A current written the SPICE way (4u, 4e-6, 4uA), in uA."""
    value = text.strip().removesuffix("A")
    unit = value[-1:] if value[-1:].isalpha() else ""
    try:
        return float(value.removesuffix(unit)) * CURRENT_UNITS_UA[unit]
    except (KeyError, ValueError):
        _fail(f"{name}: {text!r} is not a current such as 4u")


@main.group("size")
def size_group():
    """Size a block from the gm/ID tables and write its sizing record."""


@size_group.command("folder")
@click.option("--folds", type=int, required=True, help="N, the number of folds")
@click.option("--fold-current", "fold_current", required=True, help="IF, the fold current, such as 4u")
@click.option("--vdd", type=float, required=True, help="the nominal supply in V")
@click.option("--keep-alive", "keep_alive", default="2u", show_default=True,
              help="Ika, the keep-alive current added to the copier's input")
@click.option("--tables", "table_dir", default=Path("tables"), type=click.Path(path_type=Path), show_default=True,
              help="folder of the tables that fukara chars writes")
@click.option("--out", "out_path", default=None, type=click.Path(path_type=Path),
              show_default="designs/folderN/sized.json for N folds", help="the sizing record to write")
def size_folder(folds: int, fold_current: str, vdd: float, keep_alive: str, table_dir: Path, out_path: Path | None):
    """Size the folder's copier, its cascode, its comparator and its boosters, and write the sizing record."""
    out_path = out_path or Path(f"designs/folder{folds}/sized.json")
    request = size.Request(folds, _microamps("fold-current", fold_current), vdd,
                           _microamps("keep-alive", keep_alive))
    command = f"fukara size folder --folds {folds} --fold-current {fold_current} --vdd {vdd:g}"
    if request.keep_alive_ua != 2.0:
        command += f" --keep-alive {keep_alive}"
    try:
        sized = size.folder(request, table_dir, command)
    except (size.SizeError, chars.CharsError, RecordError, kit.KitError, predict.PredictError) as error:
        _fail(f"{error}; {out_path} was not written")
    write_atomic(out_path, size.render(sized))
    table = Table(Column("group", no_wrap=True), "unit W / L (um)", "fingers", "units", "device W / L (um)",
                  "device gate area (um2)")
    comparator = sized.comparator.groups if sized.comparator is not None else {}
    boosters = [(f"{topology} booster {name}", group) for topology, part in sized.boosters.items()
                for name, group in part.groups.items()]
    for name, group in [*sized.groups.items(), *((f"comparator {name}", group) for name, group in comparator.items()),
                        *boosters]:
        table.add_row(name, f"{group.w_um:g} / {group.l_um:g}", str(group.fingers), str(group.units),
                      f"{group.total_w_um:g} / {group.l_um:g}", f"{group.area_um2:g}")
    console = Console(highlight=False, emoji=False)
    console.print(table)
    if sized.comparator is not None:
        rc, cc = sized.comparator.rc, sized.comparator.cc
        console.print(f"comparator: {sized.comparator.topology}, RC rppd {rc.w_um:g} / {rc.l_um:g} um, "
                      f"CC cap_cmim {cc.w_um:g} / {cc.l_um:g} um")
    for topology, part in sized.boosters.items():
        chosen = ", used by the copier" if topology == sized.booster else ""
        console.print(f"{topology} booster{chosen}: rppd {part.resistor.w_um:g} / {part.resistor.l_um:g} um, "
                      f"bias {part.bias_ua:g} uA")
    for note in sized.made.notes:
        console.print(f"note: {note}")
    for name, value in sized.predicted.items():
        console.print(f"{name} = {value:g} {unit_of(name)}")
    console.print(f"cells: {netlist.copier_cell(sized)}, written by fukara build folder {out_path}")
    console.print(f"wrote {out_path}")


@main.group()
def build():
    """Write the netlist and layout of each cell from a sizing record."""


@build.command("folder")
@click.argument("record_path", metavar="RECORD", type=click.Path(path_type=Path))
@click.option("--cells", "cells_dir", default=Path("cells"), type=click.Path(path_type=Path),
              help="folder of the committed netlists")
@click.option("--build", "build_dir", default=None, type=click.Path(path_type=Path),
              show_default="build/folderN for a record of N folds", help="folder of the layouts")
def build_folder(record_path: Path, cells_dir: Path, build_dir: Path | None):
    """Build the cells of the folder from RECORD."""
    try:
        record = load(record_path)
        source = record_path.as_posix()
        # the core, the boosters and the comparator are not drawn yet, so their cells exist as netlists for the
        # studies only
        texts = {netlist.copier_cell(record): netlist.copier(record, source),
                 netlist.core_cell(record): netlist.copier_core(record, source)}
        if record.comparator is not None:
            texts[netlist.COMPARATOR_CELL] = netlist.comparator(record, source)
        for topology in record.boosters:
            texts[netlist.booster_cell(record, topology)] = netlist.booster(record, topology, source)
        drawing = layout.copier(record)
    except (RecordError, kit.KitError, layout.LayoutError) as error:
        _fail(str(error))
    cell = netlist.copier_cell(record)
    build_dir = build_dir or Path(f"build/folder{record.folds}")
    layout_path = build_dir / f"{cell}.gds"
    for name, text in texts.items():
        write_atomic(cells_dir / f"{name}.spice", text)
    layout.write_gds(drawing, layout_path)
    table = Table("cell", "netlist", "layout")
    for name in texts:
        table.add_row(name, str(cells_dir / f"{name}.spice"), str(layout_path) if name == cell else "not drawn yet")
    Console(highlight=False, emoji=False).print(table)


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
