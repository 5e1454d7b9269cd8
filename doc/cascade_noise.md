# Cascade noise

The LNA's three stages are stagger tuned, so at each band edge one inter-stage match is given up, and we
need to know what that costs in noise before the inter-stage networks are fixed. `gamlay.noise` computes
the noise figure of a chain of stages from the mismatch-weighted Friis expression, equations (5) and (8)
of "A 60 GHz Broadband LNA With Joined Variable Gain Control and Switching in 22 nm FD-SOI" (Section II):

    F = F1 + (F2 - 1) / (Gmax1 GR1) + (F3 - 1) / (Gmax1 GR1 Gmax2 GR2) + ...

Each stage's noise factor is taken with its own input matching, so the mismatch at a stage's input enters
the total through that stage's own F and through the weights of the stages after it. The last stage's
matching factor therefore does not appear in the sum.

| function | gives |
|---|---|
| `cascade_nf_db(nf_db, gmax_db, gr_db)` | the chain's NF in dB, from each stage's NF, Gmax and input matching factor in dB |
| `cascade_noise_factor(noise_factors, gains_max, matching)` | the same in linear terms |
| `mismatched_nf_db(nf_db, extra_db)` | a stage's NF after a further input loss of `extra_db`, its own output noise held as in equation (4) |
| `with_extra_mismatch(nf_db, gmax_db, gr_db, stage, extra_db)` | the chain's NF once `stage` (0 for the first) has `extra_db` more input mismatch |
| `read_stage_table(text)` | per-frequency chains from a tab-separated table laid out as Table 1 of the 22 nm paper |

A matching factor above 0 dB, a stage NF below 0 dB, an empty chain, lists of unequal length and NaN or
infinite values are refused with a `NoiseError` that names the entry. The table reader refuses a cell that
is not a number, an unknown or misplaced column, a frequency that one block lacks, and a table without its
totals block, which would otherwise read as a shorter chain.

## Table 1 of the 22 nm paper

The per-stage values of Table 1 give back the paper's calculated and simulated totals to the printed
0.01 dB. The table is read from a copy in `tests/fixtures/`, and `tests/test_noise.py` holds the
reproduction at both frequencies. The same test file checks a two-stage chain against plain Friis by hand
(a 2 dB stage of 10 dB gain ahead of a 6 dB stage gives 2.7485 dB) and a three-stage chain with mismatch whose noise
factor works out to exactly 3.2.

| frequency (GHz) | calculated here (dB) | Table 1, calculated (dB) | Table 1, simulated (dB) |
|---|---|---|---|
| 52 | 3.122 | 3.12 | 3.12 |
| 65 | 3.642 | 3.64 | 3.64 |

The reading of the table's columns matters. Stage 1's block holds both G_R1 (at the LNA input) and G_R2
(between stages 1 and 2), and equation (5) divides F2 - 1 by Gmax1 G_R1, not by Gmax1 G_R2. Weighting
each stage by the factor at its output instead misses the table by more than 1 dB at both frequencies,
and a case in the tests holds that. The paper's 18 dB mismatch at stage 2's input at 65 GHz is already inside its NF2 of 7.86 dB.

## Cost of more mismatch at stage 2's input

Extra mismatch at stage 2's input raises the total in two ways. Stage 2's own NF rises, and stage 3's
noise is weighted by a smaller gain. How much stage 2's NF rises depends on its noise parameters, which
the table does not give, so the two columns below bound it. The first holds stage 2's output noise fixed,
as equations (3) and (4) do, so that F2 - 1 grows by the full extra loss. The second holds NF2 itself and
counts only the weight of stage 3.

| frequency (GHz) | extra mismatch (dB) | NF2 (dB) | total NF (dB) | tenths of a dB per dB | total, NF2 held (dB) | tenths of a dB per dB, NF2 held |
|---|---|---|---|---|---|---|
| 52 | 0 | 4.17 | 3.122 | | 3.122 | |
| 52 | 1 | 4.81 | 3.185 | 0.63 | 3.138 | 0.16 |
| 52 | 3 | 6.25 | 3.360 | 0.79 | 3.184 | 0.21 |
| 52 | 6 | 8.70 | 3.798 | 1.13 | 3.304 | 0.30 |
| 65 | 0 | 7.86 | 3.642 | | 3.642 | |
| 65 | 1 | 8.71 | 3.783 | 1.41 | 3.665 | 0.23 |
| 65 | 3 | 10.49 | 4.161 | 1.73 | 3.730 | 0.29 |
| 65 | 6 | 13.29 | 5.041 | 2.33 | 3.900 | 0.43 |

At 65 GHz the total therefore gains between 0.2 and 1.4 tenths of a dB for the first dB of extra mismatch
at stage 2's input, and the rate climbs as the mismatch grows, to 2.3 tenths per dB over 6 dB when stage
2's output noise holds. The table itself suggests the lower part of that range, because from 52 to
65 GHz stage 2's F - 1 rises by about 5 dB while its input mismatch grows by 18 dB, although the frequency
changes too. The shares of stages 2 and 3 are both divided by Gmax1 G_R1, so every dB that stage 1's gain falls at the
mismatched edge raises them by another 26%, which is why our budget asks stage 1 for at least 6 dB of
gain at 66 GHz.

The figures of this note were printed by

    python3 -m gamlay.noise tests/fixtures/broadband_lna_table1.txt --extra 0 1 3 6

on commit 94ed887, where the per-dB columns are the average rate from 0 dB to the row's extra mismatch.
