# -----------------------------------------------------------------------------
# converter.py  LSB and top-node gain of the converter
# -----------------------------------------------------------------------------
# K_TOP is the top-node gain k = 32 Cu / C(TOP) at each locked corner, measured by the adc bench
# (adc.k_top) with the core extracted. The steering pair's gate lowers it (design review R4).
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
