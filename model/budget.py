import re
from pathlib import Path

# contributor, pattern on the instance path below the bench's top
CONTRIBUTORS = [
    ("input array", r"xdut\.xcore\.xinput\.xq\d+\."),
    ("cascode HBTs", r"xdut\.xcore\.xcascode\.xq[abs]\d+\."),
    ("cascode base resistors", r"xdut\.xcore\.xcascode\.xrbase\w\."),
    ("r_b", r"xdut\.xcore\.xbias\.xfeed\.xrb\."),
    ("replica and its chains", r"xdut\.xcore\.xbias\.xreplica\."),
    ("base-emitter switch", r"xdut\.xcore\.xinput\.x(nbesw|rgate|rbias)\."),
    ("bias switch", r"xdut\.xbiasswitch\."),
    ("pin isolation", r"xdut\.xcore\.xbias\.xfeed\.xriso\."),
    ("pin bypass resistor", r"xdut\.xcore\.xbias\.xfeed\.xrpin\."),
    ("cascode bias feed", r"xdut\.xcore\.xcbias\."),
    ("steer node feed", r"xdut\.xcore\.xsteer\."),
    ("supply damping", r"xdut\.xcore\.xdecap\."),
    ("collector snubbers", r"xdut\.xcore\.xsnubber\."),
    ("switch cell", r"xdut\.xswitch\."),
    ("mode logic buffers", r"xboard\.xmode\."),
    ("de-Q resistor", r"xdut\.xperiphery\.xload\.xrdeq\."),
    ("output bleed", r"xdut\.xperiphery\.xload\.xrbleed\."),
    ("LE coil", r"xdut\.xperiphery\.xle\."),
    ("drawn straps", r"xdut\.xstraps\."),
    ("load coil", r"xdut\.xperiphery\.xlcoil\."),
    ("LB", r"xboard\.xfixture\.xlb\."),
    ("input bond wire", r"xboard\.xfixture\.xbondin\."),
    ("emitter downbond", r"xboard\.xfixture\.xdowngnde\."),
    ("other bonds and downbonds", r"xboard\.xfixture\.x(bond|down)\w+\."),
    ("MIM plate resistance", r"xdut\.(x\w+\.)+xc\w+\.r1\."),
]


def read_raw(path):
    """names and first-point values of an ngspice ascii raw file"""
    lines = Path(path).read_text().splitlines()
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split("\t")[2] for index in range(count)]
    values_at = lines.index("Values:", start + count)
    values = []
    for line in lines[values_at + 1:values_at + 1 + count]:
        field = line.split("\t")[-1].strip()
        values.append(float(field.split(",")[0]))
    if len(values) != count:
        raise ValueError(f"{path}: {count} variables but {len(values)} values")
    return dict(zip(names, values))


def device_totals(vectors):
    """onoise of each device, leaving out its separate sources"""
    devices = {name[len("onoise_"):]: value for name, value in vectors.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    def is_source(name):
        return any(name[:cut] in devices for cut in range(len(name)) if name[cut] == "_")

    return {name: value for name, value in devices.items() if not is_source(name)}


def label_of(device):
    label = next((label for label, pattern in CONTRIBUTORS if re.search(pattern, device + ".")), None)
    if label is None:
        raise ValueError(f"noise source {device} belongs to no contributor")
    return label


def shares(totals):
    powers = {}
    for device, density in totals.items():
        label = label_of(device)
        powers[label] = powers.get(label, 0.0) + density ** 2
    total = sum(powers.values())
    return {label: power / total for label, power in sorted(powers.items(), key=lambda item: -item[1])}
