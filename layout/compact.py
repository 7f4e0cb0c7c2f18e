"""Compacts Magic's flat extraction: python3 layout/compact.py IN.spice OUT.spice.

Devices of one model and size whose terminals sit on the same nets become one instance with m=
(a MOSFET's source and drain may be exchanged; its junction areas and perimeters are averaged, so
their totals stay) and the same mult=, which gives the kit's mismatch of that many devices (sigma
over sqrt(mult)), what their separate draws average to. Capacitors between the same two nets
become one, with the sum of their values.
"""
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
JUNCTION = ("ad", "as", "pd", "ps")


def number(text):
    text = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SUFFIX[suffix]
    return float(text)


def lines_of(text):
    """Physical lines joined with their '+' continuations, with their line numbers."""
    joined = []
    for k, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((k, line))
    return joined


def compact(text):
    header, devices, caps, order = None, {}, {}, []
    for k, line in lines_of(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        try:
            if head == ".subckt":
                header = line
            elif head == ".ends":
                pass
            elif head.startswith("x"):
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                positional = [w for w in words[1:] if "=" not in w]
                if len(positional) < 3:
                    raise ValueError("a device needs two nets and a model")
                model, nets = positional[-1], positional[:-1]
                count = number(params.pop("m", "1"))
                params.pop("mult", None)
                mos = len(nets) == 4 and "fet" in model
                if mos and nets[2] < nets[0]:
                    nets = [nets[2], nets[1], nets[0], nets[3]]
                    for a, b in (("ad", "as"), ("pd", "ps")):
                        if a in params or b in params:
                            params[a], params[b] = params.get(b, "0"), params.get(a, "0")
                size = tuple(sorted((key, number(v)) for key, v in params.items() if key not in JUNCTION))
                key = (model, tuple(nets), size)
                if key not in devices:
                    devices[key] = {"m": 0.0, **{j: 0.0 for j in JUNCTION if j in params}}
                    order.append(key)
                entry = devices[key]
                entry["m"] += count
                for j in JUNCTION:
                    if j in params:
                        entry[j] = entry.get(j, 0.0) + count * number(params[j])
            elif head.startswith("c"):
                if len(words) != 4:
                    raise ValueError("a capacitor needs two nets and a value")
                pair = tuple(sorted(words[1:3]))
                caps[pair] = caps.get(pair, 0.0) + number(words[3])
            else:
                raise ValueError("not a device, capacitor or subcircuit line")
        except ValueError as error:
            raise SystemExit(f"line {k}: {error}: {line.strip()}")
    if header is None:
        raise SystemExit("no .subckt line")

    name = header.split()[1]
    out = [f"* {name}, extracted by Magic and compacted by layout/compact.py", header]
    for n, key in enumerate(order):
        model, nets, size = key
        entry = devices[key]
        m = entry["m"]
        words = [f"X{n}", *nets, model]
        words += [f"{j}={entry[j] / m:.6g}" for j in JUNCTION if j in entry]
        words += [f"{p}={v:.6g}" for p, v in size]
        count = f"{m:.0f}" if m == int(m) else f"{m:g}"
        words += [f"m={count}", f"mult={count}"]
        out.append(" ".join(words))
    for n, (pair, value) in enumerate(sorted(caps.items())):
        out.append(f"C{n} {pair[0]} {pair[1]} {value:.6g}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: compact.py IN.spice OUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text = compact(source.read_text())
    target.write_text(text)
    before = sum(1 for _, l in lines_of(source.read_text()) if l[:1] in "xX")
    after = sum(1 for l in text.splitlines() if l[:1] == "X")
    print(f"{target}: {after} devices from {before}")


if __name__ == "__main__":
    main()
