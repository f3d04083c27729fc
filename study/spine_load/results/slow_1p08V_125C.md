Written by python3 study/spine_load/run.py --corner slow_1p08V_125C, on build/extracted/jetsam_spinedrv_4.spice (sha256 4e32125d...ac109)

Corner slow_1p08V_125C (ss, 1.08 V, 125 C), input slew 0.0966 ns; delays from the input's 50%, slews from 20 to 80%, in ps; pin is the driver's output, far the last row's farther load pin.

| driver | load, fF | delay to pin, rise / fall | delay to far, rise / fall | slew at pin, rise / fall | slew at far, rise / fall |
|---|---|---|---|---|---|
| CLK_SPINE | 186.1 | 337 / 289 | 346 / 298 | 308 / 248 | 308 / 248 |
| PUF_B_SPINE | 170.2 | 321 / 276 | 329 / 284 | 284 / 228 | 284 / 229 |
| LOAD_SPINE | 261.5 | 421 / 360 | 427 / 367 | 424 / 340 | 424 / 340 |
| sg13g2_buf_4, for comparison | 186.1 | 334 / 292 | 343 / 301 | 306 / 246 | 306 / 246 |
