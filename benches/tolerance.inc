* Tolerance of the single-tone runs
* A relative tolerance of 1e-3 moved the gain by 0.002 to 0.005 dB, the
* offsets by 1 uV and the I/Q phase by 0.003 degrees against the sign-off's
* 1e-4 (tone bench, tt and ss_hot), for 30 percent less run time. The
* two-tone runs keep 1e-4, because their products lie 55 dB under the tones.
.option reltol=1e-3
