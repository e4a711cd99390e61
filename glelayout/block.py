# ==============================================================================
#  block.py    Instance tables: a block's cells and its schematic
# ==============================================================================

from . import spice


def instances(block, table, params):
    """Every instance of an instance table drawn as a cell named
    block_instance, with the parameters that `params` gives it."""
    drawn = {}
    for instance, (primitive, nets) in table.items():
        if instance not in params:
            raise ValueError(f"the record has no cell {instance!r}")
        values = dict(params[instance])
        if "ratios" in values:
            values["ratios"] = tuple(values["ratios"])
        cell = primitive(name=f"{block}_{instance}", **values)
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise ValueError(f"cell {instance} has ports {missing} that {block} does not join")
        unknown = [port for port in nets if port not in cell.ports]
        if unknown:
            raise ValueError(f"cell {instance} has no ports {unknown}")
        drawn[instance] = cell
    return drawn


def schematic(block, ports, table, drawn):
    """Each instance's own subcircuit, then the block joining them."""
    texts, lines = [], []
    for instance, (_, nets) in table.items():
        cell = drawn[instance]
        texts.append(cell.netlist)
        lines.append(f"X{instance} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
    return "".join(texts) + spice.subckt(block, ports, lines)
