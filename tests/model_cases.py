"""Model parameter files with known answers, for the tests of the model and its benches."""

CR = 10e-12
STEP = 0.025  # V
INTEGRATE = 2e-6  # s, eight clocks
INTEGRATE_HALF = 4e-6  # s, sixteen clocks at half


def ideal_parameters(ramp, gm=62.83e-6, c1=14.142e-12, c2=7.071e-12, fp=1e12, g=0.0, offset=0.0,
                     integrate=INTEGRATE):
    """A parameter file's text: at code 16 an ideal 1 MHz Butterworth biquad unless told
    otherwise, gm rising as 12 + code, and a replica whose ramp after the integration window
    (eight clocks unless told otherwise) is ramp(code) volts with no pole or load to slow it."""
    lines = [f"c1 {c1}", f"c2 {c2}", f"cr {CR}", f"offset {offset}"]
    for code in range(32):
        for key in ("gm1", "gm2", "gm3", "gm4"):
            lines.append(f"{key} {code} {gm * (12 + code) / 28:.6g}")
        for key in ("fp1", "fp2", "fp3", "fp4", "fpr"):
            lines.append(f"{key} {code} {fp:.6g}")
        for key in ("g1", "g2", "gr"):
            lines.append(f"{key} {code} {g}")
        lines.append(f"gmr {code} {ramp(code) * CR / STEP / integrate:.9g}")
    return "\n".join(lines) + "\n"
