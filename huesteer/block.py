from dataclasses import dataclass
from pathlib import Path

from huesteer import InputError, grouping as grouping_input, read_sizing_file
from huesteer.design import cell_names


@dataclass(frozen=True)
class Block:
    name: str
    cells: dict         # role: cell name, from design.cell_names
    grouping: grouping_input.Grouping
    fingers: int        # of M_cs
    copies: int         # full remote stacks


def even_count(value, where, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 2 or value % 2:
        raise InputError(f"{where}: {what} must be an even whole number of at least 2, found {value!r}")
    return value


def read(path):
    """The block's name, cell names, grouping, M_cs fingers and remote stacks, from a sizing file."""
    path = Path(path)
    table = read_sizing_file(path)
    design = table.get("design")
    name = design.get("name") if isinstance(design, dict) else None
    if not isinstance(name, str) or not name.isidentifier():
        raise InputError(f"{path}: [design] name must be a plain identifier, found {name!r}")
    cs = table.get("device", {}).get("cs") if isinstance(table.get("device"), dict) else None
    if not isinstance(cs, dict):
        raise InputError(f"{path}: [device.cs] is missing")
    if cs.get("nf", 1) != 1:
        raise InputError(f"{path}: [device.cs] nf = {cs.get('nf')!r}, but M_cs is drawn as separate fingers (fingers)")
    fingers = even_count(cs.get("fingers"), f"{path}: [device.cs]", "fingers")
    for role, entry in table["device"].items():
        if role != "cs" and isinstance(entry, dict) and entry.get("fingers", 1) != 1:
            raise InputError(f"{path}: [device.{role}] fingers = {entry['fingers']!r}, but only M_cs is drawn in fingers")
    remote = table.get("remote")
    if not isinstance(remote, dict):
        raise InputError(f"{path}: no [remote] table, so the number of remote stacks is unknown")
    copies = even_count(remote.get("copies"), f"{path}: [remote]", "copies")
    grouping = grouping_input.read(table.get("array"), str(path))
    return Block(name, cell_names(name), grouping, fingers, copies)
