Written by python3 study/spine_load/run.py --corner slow_1p08V_125C, on build/extracted/jetsam_spinedrv_4.spice (sha256 4e32125d...ac109)

Corner slow_1p08V_125C (ss, 1.08 V, 125 C), input slew 0.0966 ns; delays from the input's 50%, slews from 20 to 80%, in ps; pin is the driver's output, far the last row's farther load pin.

| driver | load, fF | delay to pin, rise / fall | delay to far, rise / fall | slew at pin, rise / fall | slew at far, rise / fall |
|---|---|---|---|---|---|
| CLK_SPINE | 206.5 | 358 / 307 | 369 / 318 | 340 / 273 | 340 / 273 |
| PUF_B_SPINE | 190.6 | 342 / 294 | 352 / 303 | 316 / 254 | 316 / 254 |
| LOAD_SPINE | 282.0 | 442 / 379 | 450 / 386 | 456 / 366 | 456 / 366 |
| sg13g2_buf_4, for comparison | 206.5 | 355 / 310 | 366 / 321 | 338 / 272 | 338 / 272 |
