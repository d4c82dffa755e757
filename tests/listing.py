"""Synthetic ngspice listings for the device tests"""

NMOS_MODEL = "sg13g2_hv_nmos_psp"
PMOS_MODEL = "sg13g2_hv_pmos_psp"


def model_line(number, path, kind, polarity):
    return f"  {number} : .model {path}:{kind} psp103va type={polarity} level=103.60 tr=27.0"


def device_line(number, path, kit_device, nodes, model, w, l):
    return (f"  {number} : n.{path}.n{kit_device} {' '.join(nodes)} {path}:{model} "
            f"w=    {w:.15e}     l=    {l:.15e}     nf=    1.000000000000000e+00     mult=    1.0e+00")


def write_listing(path, devices):
    """devices: (path, kit_device, (d, g, s, b), w, l); PMOS where the kit device name says so."""
    lines = ["\t* synthetic listing", ""]
    for index, (instance, kit_device, nodes, w, l) in enumerate(devices):
        pmos = "pmos" in kit_device
        kind = kit_device.replace("sg13_", "sg13g2_") + "_psp"
        lines.append(model_line(100 + index, instance, kind, "-1" if pmos else "+1"))
        lines.append(device_line(200 + index, instance, kit_device, nodes, kind, w, l))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path
