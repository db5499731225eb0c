# ==============================================================================
# records.py   long model records: linearity and spectra per corner
# ==============================================================================

import glob
import json
import os
import sys

import numpy as np

from isard import model

MISMATCH_SEEDS = 200
SPECTRUM_POINTS = 4096
SPECTRUM_SEEDS = 10


def load(folder):
    """Model parameters of each corner from the model bench's run folders under folder."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "*", "spec", "model", "*", "model_parameters.json"))):
        corner = os.path.basename(os.path.dirname(path))
        try:
            values = json.load(open(path))
            params = model.Parameters(**values)
            params.check()
        except (OSError, ValueError, TypeError, model.ModelError) as error:
            raise model.ModelError(f"{path}: {error}") from error
        found[corner] = params
    if not found:
        raise model.ModelError(f"no model parameters under {folder}")
    return found


def linearity(params, seeds=MISMATCH_SEEDS):
    """Worst |DNL| and |INL| in LSB of each mismatch seed."""
    worst_dnl, worst_inl = [], []
    for seed in range(1, seeds + 1):
        dnl, inl = model.dnl_inl(model.transitions(params, mismatch_seed=seed))
        worst_dnl.append(float(np.abs(dnl).max()))
        worst_inl.append(float(np.abs(inl).max()))
    return np.array(worst_dnl), np.array(worst_inl)


def spectra(params, seeds=SPECTRUM_SEEDS, points=SPECTRUM_POINTS):
    """SNDR of a long record for each seed, noise and mismatch drawn with it."""
    return np.array([model.simulate_sndr(params, points=points, mismatch_seed=seed, noise_seed=seed)[0]
                     for seed in range(1, seeds + 1)])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m isard.records RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        corners = load(argv[1])
        print(f"{'corner':8} {'alpha':>6} {'DNL max':>8} {'DNL p99':>8} {'INL max':>8} {'INL p99':>8}"
              f" {'SNDR min':>9} {'SNDR mean':>9}")
        for corner, params in corners.items():
            dnl, inl = linearity(params)
            sndr = spectra(params)
            print(f"{corner:8} {model.attenuation(params):6.4f} {dnl.max():8.3f} {np.percentile(dnl, 99):8.3f}"
                  f" {inl.max():8.3f} {np.percentile(inl, 99):8.3f} {sndr.min():9.2f} {sndr.mean():9.2f}")
    except model.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{MISMATCH_SEEDS} mismatch seeds for DNL and INL (noise off), "
          f"{SPECTRUM_SEEDS} seeds of a {SPECTRUM_POINTS}-point record for SNDR (noise and mismatch on)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
