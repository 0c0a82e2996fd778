# Model bench: EXP 1 pixel near check 3

The first photocurrents of the model bench discharged pd by 0.5, 1.3, 2.9 and 6.2 vdd over TINT, each meant
to sit mid-way inside one exponent. The EXP 1 pixel resets at check 1 and then integrates for 3 TINT/8 up to
check 3, so at 1.3 vdd it reached check 3 at 0.5125 vdd, 15 mV above the trip at tt. It took EXP 1 in the one
run made with it (tt), but a trim residual or a pixel's own offset of that size would have moved it to
EXP 3 in the transistors and not in the model, or the reverse.

The EXP 1 pixel must fall below the trip within TINT/2 (more than 1 vdd over TINT) and stay above it over
3 TINT/8 (less than 1.33 vdd), so its margin can never pass 0.07 vdd. The currents are now 0.4, 1.15, 2.8
and 5.6 vdd, which keep 0.07 vdd or more at every check of every pixel, and a test
(tests/test_model_post.py) walks the three checks for each and fails under 0.06 vdd.
