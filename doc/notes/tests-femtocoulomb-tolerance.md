# tests: femtocoulomb figures passed any value

## Failure

A new test of the DAC's fit from the modulator's words passed with an expected charge that was off by a factor of 1.7.

## Cause

`pytest.approx` without a tolerance allows an absolute error of 1e-12 as well as a relative one of 1e-6. Against charges of femtocoulombs, and timing densities far below that, the absolute part passes any value. Five comparisons in `tests/test_model.py` (the detector correction at three pump codes, the DAC table at +16 and -16) and one in `tests/test_noise.py` (the detector's and the retimer's edge groups) could not have failed.

## Fix

Each comparison of charges or densities gives `rel=1e-9`. The edge-group test also holds the retimer's density above zero. All of them pass with their known answers.
