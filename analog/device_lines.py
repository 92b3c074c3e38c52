# ==============================================================================
# device_lines.py : kit MOS lines for the netlist generators
# ==============================================================================

DIFFUSION_UM = 0.29  # source and drain extension past the gate


def mos(name, drain, gate, source, bulk, kind, width, length=0.15, reason="", fingers=1):
    """One sky130_fd_pr MOS line ("n" or "p") with junction areas and perimeters."""
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM * fingers)
    finger_text = f" nf={fingers}" if fingers > 1 else ""
    line = (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g}{finger_text}"
            f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return line + (f" $ {reason}" if reason else "")
