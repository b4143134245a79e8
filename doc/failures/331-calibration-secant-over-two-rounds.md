# Calibration secant needed two rounds at slow, none at fast

From the provisional calibration the generator's secant at slow was extrapolated (leads -2.51, -5.79 and -6.28 ps at codes 371, 386 and 401) and gave code 360 with one hold. Bench locked read +14.04 ps there and bench cycles +61.50 and -0.69 ps at 345 and 375, so the second run of the generator bracketed the zero and gave code 374. Bench locked reads -0.68 ps at 374, inside flop_lead, and static_offset 5.22 ps (runs by hand in clean clones of commits 51bbda5, 25e6f14 and 6d1e248). At fast the leads were 4.21, 2.88 and 3.14 ps at 560, 575 and 590, a lead that turns back on the DAC's flat stretch near code 576, so no secant exists there and the generator keeps the stored code 575, marked in the file.

Fix: the calibration is committed from the generator's second run, and each run's inputs (leads, zero, whether extrapolated or kept) stand in the file. At fast the code waits for the DAC repair (dac_linearity), and flop_lead at fast stays on the pending list with +2.88 ps.
