# Coils and stubs of odd grid steps

Written by `make study-coil-grid` (studies/coil_grid) on commit b2cd620. Do not edit: run the study again.

The study draws 36 coils and 5 stubs whose widths, spacings and ring widths are odd numbers of 5 nm grid steps, each into its own GDS by `gamlay.build.write_gds`, and judges them with `signoff run --only drc` on the kit's KLayout deck. The coils take every w of 2.005, 3.335, 7.775, 11.995 um and s of 2.005, 3.055, 4.855, 5.995 um, one to three turns, each at its least inner diameter, 13.37 um above it and 97.13 um above it, held to 200 um. The spacing moves on by one value with each w, turn count and diameter, so every w meets every s. The stubs are 2.005 to 11.995 um wide and 80.03 to 699.99 um long, with both ground returns (ring and pin), and their end gap is the fixed 2 um. Inner diameters and stub lengths lie on the records' 0.01 um steps, so they are even numbers of grid steps. LVS and pex are left to the edge cells of `signoff/prims.toml`.

| cell | kind | w (um) | s (um) | turns or length | d (um) | ring (um) | DRC |
|---|---|---|---|---|---|---|---|
| coil_w2p005_s2p005_n1_d10p52_r0p335 | coil | 2.005 | 2.005 | 1 turn | 10.52 | 0.335 | passed |
| coil_w2p005_s3p055_n1_d26p42_r0p665 | coil | 2.005 | 3.055 | 1 turn | 26.42 | 0.665 | passed |
| coil_w2p005_s4p855_n1_d114p53_r1p155 | coil | 2.005 | 4.855 | 1 turn | 114.53 | 1.155 | passed |
| coil_w2p005_s3p055_n2_d31p56_r1p555 | coil | 2.005 | 3.055 | 2 turns | 31.56 | 1.555 | passed |
| coil_w2p005_s4p855_n2_d52p88_r1p995 | coil | 2.005 | 4.855 | 2 turns | 52.88 | 1.995 | passed |
| coil_w2p005_s5p995_n2_d141p67_r0p335 | coil | 2.005 | 5.995 | 2 turns | 141.67 | 0.335 | passed |
| coil_w2p005_s4p855_n3_d39p51_r0p665 | coil | 2.005 | 4.855 | 3 turns | 39.51 | 0.665 | passed |
| coil_w2p005_s5p995_n3_d57p91_r1p155 | coil | 2.005 | 5.995 | 3 turns | 57.91 | 1.155 | passed |
| coil_w2p005_s2p005_n3_d124p06_r1p555 | coil | 2.005 | 2.005 | 3 turns | 124.06 | 1.555 | passed |
| coil_w3p335_s3p055_n1_d16p81_r1p995 | coil | 3.335 | 3.055 | 1 turn | 16.81 | 1.995 | passed |
| coil_w3p335_s4p855_n1_d34p53_r0p335 | coil | 3.335 | 4.855 | 1 turn | 34.53 | 0.335 | passed |
| coil_w3p335_s5p995_n1_d121p04_r0p665 | coil | 3.335 | 5.995 | 1 turn | 121.04 | 0.665 | passed |
| coil_w3p335_s4p855_n2_d45p38_r1p155 | coil | 3.335 | 4.855 | 2 turns | 45.38 | 1.155 | passed |
| coil_w3p335_s5p995_n2_d63p78_r1p555 | coil | 3.335 | 5.995 | 2 turns | 63.78 | 1.555 | passed |
| coil_w3p335_s2p005_n2_d129p93_r1p995 | coil | 3.335 | 2.005 | 2 turns | 129.93 | 1.995 | passed |
| coil_w3p335_s5p995_n3_d50p41_r0p335 | coil | 3.335 | 5.995 | 3 turns | 50.41 | 0.335 | passed |
| coil_w3p335_s2p005_n3_d46p17_r0p665 | coil | 3.335 | 2.005 | 3 turns | 46.17 | 0.665 | passed |
| coil_w3p335_s3p055_n3_d134p56_r1p155 | coil | 3.335 | 3.055 | 3 turns | 134.56 | 1.155 | passed |
| coil_w7p775_s4p855_n1_d33p72_r1p555 | coil | 7.775 | 4.855 | 1 turn | 33.72 | 1.555 | passed |
| coil_w7p775_s5p995_n1_d49p84_r1p995 | coil | 7.775 | 5.995 | 1 turn | 49.84 | 1.995 | passed |
| coil_w7p775_s2p005_n1_d123p97_r0p335 | coil | 7.775 | 2.005 | 1 turn | 123.97 | 0.335 | passed |
| coil_w7p775_s5p995_n2_d88p94_r0p665 | coil | 7.775 | 5.995 | 2 turns | 88.94 | 0.665 | passed |
| coil_w7p775_s2p005_n2_d84p7_r1p155 | coil | 7.775 | 2.005 | 2 turns | 84.70 | 1.155 | passed |
| coil_w7p775_s3p055_n2_d173p09_r1p555 | coil | 7.775 | 3.055 | 2 turns | 173.09 | 1.555 | passed |
| coil_w7p775_s2p005_n3_d71p33_r1p995 | coil | 7.775 | 2.005 | 3 turns | 71.33 | 1.995 | passed |
| coil_w7p775_s3p055_n3_d89p33_r0p335 | coil | 7.775 | 3.055 | 3 turns | 89.33 | 0.335 | passed |
| coil_w7p775_s4p855_n3_d181p04_r0p665 | coil | 7.775 | 4.855 | 3 turns | 181.04 | 0.665 | passed |
| coil_w11p995_s5p995_n1_d48p41_r1p155 | coil | 11.995 | 5.995 | 1 turn | 48.41 | 1.155 | passed |
| coil_w11p995_s2p005_n1_d52p14_r1p555 | coil | 11.995 | 2.005 | 1 turn | 52.14 | 1.555 | passed |
| coil_w11p995_s3p055_n1_d138p44_r1p995 | coil | 11.995 | 3.055 | 1 turn | 138.44 | 1.995 | passed |
| coil_w11p995_s2p005_n2_d118p34_r0p335 | coil | 11.995 | 2.005 | 2 turns | 118.34 | 0.335 | passed |
| coil_w11p995_s3p055_n2_d136p35_r0p665 | coil | 11.995 | 3.055 | 2 turns | 136.35 | 0.665 | passed |
| coil_w11p995_s4p855_n2_d200_r1p155 | coil | 11.995 | 4.855 | 2 turns | 200.00 | 1.155 | passed |
| coil_w11p995_s3p055_n3_d122p98_r1p555 | coil | 11.995 | 3.055 | 3 turns | 122.98 | 1.555 | passed |
| coil_w11p995_s4p855_n3_d144p3_r1p995 | coil | 11.995 | 4.855 | 3 turns | 144.30 | 1.995 | passed |
| coil_w11p995_s5p995_n3_d200_r0p335 | coil | 11.995 | 5.995 | 3 turns | 200.00 | 0.335 | passed |
| stub_w2p005_l80p03_ring_r0p335 | stub | 2.005 | 2 | 80.03 um, ring return | 22.75 | 0.335 | passed |
| stub_w3p335_l235p01_pin_r0p665 | stub | 3.335 | 2 | 235.01 um, pin return | 68.19 | 0.665 | passed |
| stub_w5p555_l390p01_ring_r1p155 | stub | 5.555 | 2 | 390.01 um, ring return | 112.74 | 1.155 | passed |
| stub_w7p775_l544p99_pin_r1p555 | stub | 7.775 | 2 | 544.99 um, pin return | 157.29 | 1.555 | passed |
| stub_w11p995_l699p99_ring_r1p995 | stub | 11.995 | 2 | 699.99 um, ring return | 199.85 | 1.995 | passed |

signoff's verdict was SIGNOFF PARTIAL with drc alone run: 41 of 41 records passed, 0 failed and 0 were refused. The DRC took 57 s, and the whole study 61 s.
