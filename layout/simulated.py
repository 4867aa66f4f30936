import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "as", "ad", "ps", "pd")


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def mos(words):
    return len(words) > 5 and words[0][0] in "Xx" and words[5].lower().startswith("sg13_")


def npn(words):
    return len(words) > 5 and words[0][0] in "Xx" and words[5].lower() == "npn13g2"


def simplify(lines):
    # fingers that share all four nets, model, width and length become one device of as many
    # fingers; drain and source may be swapped between fingers
    groups = defaultdict(list)
    for line in lines:
        words = line.split()
        if mos(words):
            drain, gate, source, body, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            if "l" not in params or "w" not in params:
                raise ValueError(f"no w or l in: {line}")
            groups[(tuple(sorted((drain, source))), gate, body, model, params["w"], params["l"])].append(words)

    out, written = [], set()
    for line in lines:
        words = line.split()
        if npn(words):
            # the dummies carry no current and slow every operating point, and the units take
            # the schematic's selft=0, which the layout cannot carry
            if len({net.lower() for net in words[1:5]}) == 1:
                continue
            out.append(line.rstrip() + " selft=0")
        elif mos(words):
            drain, gate, source, body, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            key = (tuple(sorted((drain, source))), gate, body, model, params["w"], params["l"])
            if key in written:
                continue
            written.add(key)
            totals = dict.fromkeys(SUMMED, 0.0)
            for finger in groups[key]:
                values = dict(word.split("=", 1) for word in finger[6:])
                if finger[1] != drain:
                    values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                    values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
                for name in SUMMED:
                    totals[name] += number(values.get(name, "0"))
            merged = dict(params)
            for name in SUMMED:
                if name in params:
                    merged[name] = f"{totals[name]:.6g}"
            # each finger keeps its own width in the model, for the narrow-width effects
            if len(groups[key]) > 1:
                merged["ng"] = str(len(groups[key]))
            out.append(" ".join(words[:6] + [f"{name}={value}" for name, value in merged.items()]))
        else:
            out.append(line.rstrip())
    return out


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    with open(target, "w") as handle:
        handle.write("\n".join(simplify(lines)) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: simulated.py EXTRACTED.spice SIMULATED.spice")
    main(sys.argv[1], sys.argv[2])
