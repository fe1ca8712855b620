"""Alignment of the injection pulse against the divider edge"""

import sys

import core

N = 10
TARGET_MHZ = 1000.0


def main():
    print(f"alignment bench: N = {N}, pump held, injection on", flush=True)
    band, _ = core.pick_band(TARGET_MHZ)
    vlock = core.lock_vctrl(band, TARGET_MHZ)
    skews, leads = core.align(N, band, vlock)
    for trim, skew in enumerate(skews):
        print(f"skew_code{trim}_ps = {skew * 1e12:.2f}")
    print(f"lead_code0 = {leads[0]}")
    print(f"lead_code7 = {leads[7]}")

    # Report the codes between which the skew changes sign
    changes = [trim for trim in range(7) if (skews[trim] > 0) != (skews[trim + 1] > 0)]
    if not changes:
        raise RuntimeError("skew keeps its sign over every trim code")
    print(f"sign_change_after_code = {changes[0]}")
    print(f"trim_best = {core.best_trim(skews)}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"alignment bench failed: {error}", file=sys.stderr)
        sys.exit(1)
