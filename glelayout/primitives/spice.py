# ==============================================================================
#  spice.py    Subcircuit text for the schematic views
# ==============================================================================

def number(value):
    return f"{value:.6g}"


def device(name, nodes, model, **params):
    """One line, or one line a copy where m > 1. The kit's models draw one
    mismatch sample for a whole m-fold instance and ngspice ignores m on
    res_high_po, so every finger or unit is written as a device of its own."""
    count = params.pop("m", 1)
    args = " ".join(f"{key}={number(val) if isinstance(val, float) else val}"
                    for key, val in params.items())
    line = lambda label: f"{label} {' '.join(nodes)} {model} {args}".rstrip()
    if count == 1:
        return line(name)
    return "\n".join(line(f"{name}_{k}") for k in range(count))


def subckt(name, ports, lines):
    body = "\n".join(lines)
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"
