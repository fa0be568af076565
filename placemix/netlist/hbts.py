import re

HBT_MODELS = {"npn13g2"}
KIT_DEVICES = HBT_MODELS | {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim",
                            "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
HBT_PINS = ("c", "b", "e", "bn")
GROUNDS = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def parse(text):
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current['name']}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = {"name": words[1].lower(), "ports": [port.lower() for port in ports],
                       "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            if current["name"] in subcircuits:
                raise NetlistError(f"line {number}: {current['name']} is defined twice")
            subcircuits[current["name"]] = current
            current = None
        elif keyword.startswith("."):
            if keyword in (".end", ".param", ".global", ".option", ".options"):
                continue
            if keyword in (".include", ".inc", ".lib"):
                raise NetlistError(f"line {number}: {words[0]} may hide devices, so it is refused")
            raise NetlistError(f"line {number}: unexpected {words[0]}")
        elif current is None:
            raise NetlistError(f"line {number}: element outside a subcircuit")
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"line {number}: instance {words[0]} has no subcircuit")
            current["instances"].append({
                "name": words[0].lower(),
                "nodes": [node.lower() for node in positional[:-1]],
                "model": positional[-1].lower(),
                "line": number,
            })
        elif keyword.startswith("q"):
            raise NetlistError(f"line {number}: {words[0]} is a bare Q element, not a kit HBT")
        elif not re.match(r"^[rclmdvief]", keyword):
            raise NetlistError(f"line {number}: cannot read {words[0]}")
    if current is not None:
        raise NetlistError(f"subcircuit {current['name']} has no .ends")
    return subcircuits


def top_cell(subcircuits, top):
    if top.lower() not in subcircuits:
        raise NetlistError(f"no subcircuit {top.lower()}")
    return subcircuits[top.lower()]


def ports(text, top):
    return top_cell(parse(text), top)["ports"]


def hbts(text, top, ports):
    subcircuits = parse(text)
    top = top_cell(subcircuits, top)["name"]
    if len(ports) != len(subcircuits[top]["ports"]):
        raise NetlistError(f"{top} has {len(subcircuits[top]['ports'])} ports, "
                           f"the bench connects {len(ports)}")
    found = []

    def walk(name, path, binding, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy under {top} is deeper than 20 levels")
        subcircuit = subcircuits[name]

        def resolve(net):
            if net in binding:
                return binding[net]
            if net in GROUNDS:
                return "0"
            return ".".join(path + [net])

        for instance in subcircuit["instances"]:
            model = instance["model"]
            if model in HBT_MODELS:
                if len(instance["nodes"]) != len(HBT_PINS):
                    raise NetlistError(f"line {instance['line']}: {instance['name']} "
                                       f"needs pins {' '.join(HBT_PINS)}")
                nets = dict(zip(HBT_PINS, instance["nodes"]))
                found.append({"path": ".".join(path + [instance["name"]]),
                              "collector": resolve(nets["c"]), "emitter": resolve(nets["e"])})
            elif model in subcircuits:
                child = subcircuits[model]
                if len(instance["nodes"]) != len(child["ports"]):
                    raise NetlistError(f"line {instance['line']}: {instance['name']} has "
                                       f"{len(instance['nodes'])} nodes, {model} has "
                                       f"{len(child['ports'])} ports")
                inner = {port: resolve(node) for port, node in zip(child["ports"], instance["nodes"])}
                walk(model, path + [instance["name"]], inner, depth + 1)
            elif model not in KIT_DEVICES:
                raise NetlistError(f"line {instance['line']}: unknown subcircuit {model}")

    walk(top, ["xdut"], {port: net.lower() for port, net in
                         zip(subcircuits[top]["ports"], ports)}, 0)
    if not found:
        raise NetlistError(f"{top} holds no HBT")
    return found


def probe(net):
    return "0" if net == "0" else f"v({net})"
