"""The converter's own scale factors, shared by the benches that turn mV into LSB.

LSB = 2 VDDA / 1024 at the converter's input (architecture section 1). At the line pair's input a
converter-input voltage appears multiplied by the top-node gain k = 32 Cu / C(TOP), which the
steering pair's gate capacitance lowers (design review R4). K_TOP holds k at each locked corner,
measured by the adc bench (adc.k_top, the step of TOPN - TOPP at FIRE's rise for a small input
step at D = 512) with the core extracted, this release's development runs (`signoff sim
signoff/mikaso.toml adc --corner C`); the adc bench prints its own k at every run, so a change of
the DAC or of the line input shows there.
"""

K_TOP = {"tt": 0.8767, "ss_0v75_0c": 0.8857, "ff_0v85_70c": 0.8653}

# The crossings of benches/crossings.toml (recorded runs outside the sign-off, doc/crossings.md),
# measured the same way by the adc bench at each crossing; make crossings checks them again.
K_TOP.update({"ss_bcs_0v75_0c": 0.8694, "ff_wcs_0v85_70c": 0.8822, "ff_0v75_70c": 0.8651})


def k(corner):
    """k at a locked corner; an unknown corner is an error, not a default."""
    try:
        return K_TOP[corner]
    except KeyError:
        raise KeyError(f"no measured top-node gain k for corner {corner!r}") from None


def lsb_mv(vdda):
    """The converter's LSB in mV at this VDDA (the reference is VDDA itself)."""
    return 2e3 * vdda / 1024
