#!/usr/bin/env python3
# Band choice of the model bench against known answers
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import zqbench as zb  # noqa: E402

from known import check, fails, finish  # noqa: E402

# Bands 23 MHz apart from 4.65 GHz, so 5.0 GHz lies between bands 15 and 16
mids = {band: 4.65 + 0.023 * band for band in range(zb.DCO_BANDS)}

# Step toward 5.0 GHz from either side, and stop at the ends
check("step up from below", zb.band_toward(15, mids[15]) == 16, f"{zb.band_toward(15, mids[15])}")
check("step down from above", zb.band_toward(16, mids[16]) == 15, f"{zb.band_toward(16, mids[16])}")
check("no band past 31", zb.band_toward(31, 4.9) is None)
check("no band below 0", zb.band_toward(0, 5.1) is None)

# Nearest of two measured bands, given in both orders
pair = {15: mids[15], 16: mids[16]}
check("nearest of 15 and 16", zb.nearest_measured(pair) == 15, f"{zb.nearest_measured(pair)}")
check("nearest in either order", zb.nearest_measured(dict(reversed(list(pair.items())))) == 15)
check("nearest below the target too", zb.nearest_measured({16: 4.98884, 15: 4.965225}) == 16)

# Bands that do not rise with the code, or none at all, must fail
fails("falling bands", lambda: zb.nearest_measured({15: 5.01, 16: 4.99}), zb.BenchError)
fails("equal bands", lambda: zb.nearest_measured({15: 5.0, 16: 5.0}), zb.BenchError)
fails("no band", lambda: zb.nearest_measured({}), zb.BenchError)

finish()
