"""Alignment of the injection pulse against the divider edge"""

import sys

import core

N = 10
TARGET_MHZ = 1000.0


def main():
    print(f"alignment bench: N = {N}, pump held, injection on", flush=True)
    band, vlock, _ = core.presets(N, TARGET_MHZ)
    skews, slips, leads, drifts = core.align(N, band, vlock)
    for trim, skew in enumerate(skews):
        print(f"skew_code{trim}_ps = {skew * 1e12:.2f}")

    # Rerun the end codes with the divider on the aligned ring edge, so lead compares the right edges
    for trim in (0, 7):
        wave = core.run_core(f"lead{trim}", 200e-9, n=N, band=band, trim=trim, vctrl=vlock, inject=True,
                             pump=False, release_at=core.release_time(slips[trim], N))
        residue, slip = core.split_skew(float(core.offsets(wave)[-1]), core.TREF / N)
        if slip != 0:
            raise RuntimeError(f"code {trim}: divider still {slip:+d} ring periods off after the reset shift")
        print(f"lead_code{trim} = {int(wave['v(lead)'][-1] > core.supply() / 2)}")

    # Report the codes between which the skew changes sign
    change = core.sign_change(skews)
    if change is None:
        print("the skew keeps its sign over every trim code", flush=True)
    else:
        print(f"sign_change_after_code = {change}")
    print(f"sign_changes = {0 if change is None else 1}")
    print(f"trim_best = {core.best_trim(skews)}")

if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"alignment bench failed: {error}", file=sys.stderr)
        sys.exit(1)
