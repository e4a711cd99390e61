# ==============================================================================
#  spice.py    Subcircuit text for the schematic views
# ==============================================================================

def number(value):
    return f"{value:.6g}"


def device(name, nodes, model, **params):
    args = " ".join(f"{key}={number(val) if isinstance(val, float) else val}"
                    for key, val in params.items())
    return f"{name} {' '.join(nodes)} {model} {args}".rstrip()


def subckt(name, ports, lines):
    body = "\n".join(lines)
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"
