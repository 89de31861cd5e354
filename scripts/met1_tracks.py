import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from access import AccessError, Library, Parser, covered, kit_path, leave, read_grid  # noqa: E402


def groups(macro):
    """The met1 of each pin and of the obstructions, by name."""
    found = [(pin.name, pin.metal) for pin in macro.pins if pin.metal]
    if macro.obstructions:
        found.append(("OBS", macro.obstructions))
    return found


def track_y(track, grid):
    return grid.track_offset + track * grid.track_pitch


def spoiled(rect, track, grid):
    """True where a wire centred on the track comes closer than met1 spacing to the rect."""
    low, high = track_y(track, grid) - grid.wire // 2, track_y(track, grid) + grid.wire // 2
    return rect[1] < high + grid.space and rect[3] > low - grid.space


def faults(macro, grid):
    """Each rect that spoils a track whose centre line its own group does not cover along the rect."""
    if macro.height % grid.track_pitch:
        raise AccessError(f"macro {macro.name}: height {macro.height} is not a whole number of met1 tracks")
    found = []
    for name, rects in groups(macro):
        for rect in rects:
            for track in range(macro.height // grid.track_pitch):
                y = track_y(track, grid)
                if spoiled(rect, track, grid) and not covered((rect[0], y - 1, rect[2], y + 1), rects):
                    found.append((name, rect, track))
    return found


def rail_tracks(macro, grid):
    """The tracks that the supply pins' met1 spoils."""
    return sorted({track for pin in macro.pins if not pin.signal for rect in pin.metal
                   for track in range(macro.height // grid.track_pitch) if spoiled(rect, track, grid)})


def main(argv=None):
    parser = Parser(description="Check that every met1 shape of a cell spoils only the met1 tracks it covers.")
    parser.add_argument("lef", nargs="+", type=Path, help="cell LEFs, read after the technology LEF")
    parser.add_argument("--tech-lef", type=Path, help="technology LEF (default: the kit's nominal one)")
    arguments = parser.parse_args(argv)

    try:
        library = Library(arguments.tech_lef or kit_path(Path("techlef") / "sky130_fd_sc_hd__nom.tlef"))
        grid = read_grid(library.dbu)
        macros = [macro for path in arguments.lef for macro in library.read(path)]
        results = [(macro, faults(macro, grid), rail_tracks(macro, grid)) for macro in macros]
    except AccessError as error:
        print(f"met1_tracks: {error}", file=sys.stderr)
        return 2

    def um(value):
        return f"{value / library.dbu:.3f}"

    total = 0
    for macro, found, rails in results:
        for name, rect, track in found:
            print(f"{macro.name} {name} met1 {' '.join(map(um, rect))} spoils track {track} "
                  f"(y {um(track_y(track, grid))}) without covering it")
        print(f"{macro.name} faults = {len(found)}")
        print(f"{macro.name} rail tracks = {' '.join(map(str, rails)) or 'none'}")
        total += len(found)
    print(f"faults = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    status = main()
    if status:
        leave(status)
