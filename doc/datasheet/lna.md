<!-- Written by make datasheet (python3 -m gamlay.datasheet) from build/signoff/rx60/report.json, build/signoff/rx60/spec/values.csv, build/cace/results.json and signoff/rx60.limits.toml on commit ee2a9d4. Do not edit: run make datasheet again. -->

# 60 GHz LNA datasheet

The 57-66 GHz three-stage cascode LNA on SG13G2, from the sign-off run on commit ee2a9d4 and CACE's run on the same commit, over the corners typical, slow_hot and fast_cold and the mismatch samples that the specification asks for. Signoff's verdict on this run is OPEN.

## Specification

The rows are listed in the order of the limits file. The worst figure is the one nearest to its limit over every corner and sample, and the margin is positive inside the limit, in the row's own unit. A binding row is met once signoff passes it on the extracted LNA. While the LNA has no layout, a row met on the schematic stays open. Stretch rows are measured and printed but gate nothing. The last two columns give CACE's worst figure of the same row where CACE measured it.

| row | kind | limit | worst | where | margin | signoff | CACE worst | CACE where |
|---|---|---|---|---|---|---|---|---|
| `s21_60g` | binding | at least 15 dB | 23.5181 dB | slow_hot | +8.5181 dB | met on the schematic, open | 23.5181 dB | slow_hot |
| `s21_flat` | binding | at most 3 dB | 2.5464 dB | fast_cold | +0.4536 dB | met on the schematic, open | 2.5464 dB | fast_cold |
| `nf_band` | binding | at most 6.5 dB | 4.6487 dB | slow_hot | +1.8513 dB | met on the schematic, open | 4.6487 dB | slow_hot |
| `s11_band` | binding | at most -10 dB | -12.9815 dB | fast_cold | +2.9815 dB | met on the schematic, open | -12.9815 dB | fast_cold |
| `mu_min` | binding | at least 1 | 1.1306 | slow_hot | +0.1306 | met on the schematic, open | 1.1306 | slow_hot |
| `area` | binding | at most 300000 um2 |  |  |  | not measured: lna has no layout yet | not measured |  |
| `s21_60g_mc` | binding | at least 15 dB | 28.6214 dB | typical sample 15 | +13.6214 dB | met on the schematic, open | 28.6214 dB | typical sample 15 |
| `nf_band_mc` | binding | at most 6.5 dB | 3.1731 dB | typical sample 14 | +3.3269 dB | met on the schematic, open | 3.1731 dB | typical sample 14 |
| `lv_soa` | binding | at most 1.32 V |  |  |  | not measured: 3 of 3 runs gave no value: at typical, no line 'lv_vmax_v = number' was printed (only: npn_vce_code0_v, npn_vce_code1_v, npn_vce_code15_v, pdc_mw, npn_vce_max_v, npn_count, ic1_ma, ic2_ma and 1 more); see build/signoff/rx60/spec/dc/typical/run.log | not measured |  |
| `npn_vce` | binding | at most 1.6 V | 1.5209 V | slow_hot | +0.0791 V | met on the schematic, open | 1.5209 V | slow_hot |
| `pdc` | stretch | at most 15 mW | 15.7056 mW | fast_cold | -0.7056 mW | missed on the schematic | 15.7056 mW | fast_cold |
| `nf_band_low` | stretch | at most 5 dB | 4.6487 dB | slow_hot | +0.3513 dB | met on the schematic | 4.6487 dB | slow_hot |
| `ip1db` | stretch | at least -25 dBm | -35.571 dBm | fast_cold | -10.571 dBm | missed on the schematic | -35.571 dBm | fast_cold |
| `gain_range` | stretch | at least 20 dB |  |  |  | not measured: there is no [[bench]] named gain yet | not measured |  |
| `standby` | stretch | at most 1 mA |  |  |  | not measured: 3 of 3 runs gave no value: at typical, no line 'standby_ma = number' was printed (only: npn_vce_code0_v, npn_vce_code1_v, npn_vce_code15_v, pdc_mw, npn_vce_max_v, npn_count, ic1_ma, ic2_ma and 1 more); see build/signoff/rx60/spec/dc/typical/run.log | not measured |  |
| `k_min` | stretch | at least 1 | 2103.04 | fast_cold | +2102.04 | met on the schematic | 2103.04 | fast_cold |
| `s22_band` | stretch | at most -10 dB | -10.4011 dB | slow_hot | +0.4011 dB | met on the schematic | -10.4011 dB | slow_hot |
| `bias_spread` | stretch | at most 0.03 | 0.0983877 | sigma/mean of 30 samples at typical | -0.0683877 | missed on the schematic | 0.0983877 | sigma/mean of 30 samples at typical |
| `ldo_vout_low` | stretch | at least 1.75 V |  |  |  | not measured: there is no [[bench]] named line yet | not measured |  |
| `ldo_vout_high` | stretch | at most 1.85 V |  |  |  | not measured: there is no [[bench]] named line yet | not measured |  |
| `ldo_psrr_1mhz` | stretch | at least 30 dB |  |  |  | not measured: there is no [[bench]] named psrr yet | not measured |  |
| `ldo_droop` | stretch | at most 50 mV |  |  |  | not measured: there is no [[bench]] named load yet | not measured |  |

### Open rows

These binding rows do not pass in signoff yet, for the reason that signoff reports.

| row | why it is open |
|---|---|
| `s21_60g` | met on the schematic, 23.52 dB at slow_hot; not measured on an extracted LNA yet |
| `s21_flat` | met on the schematic, 2.55 dB at fast_cold; not measured on an extracted LNA yet |
| `nf_band` | met on the schematic, 4.65 dB at slow_hot; not measured on an extracted LNA yet |
| `s11_band` | met on the schematic, -12.98 dB at fast_cold; not measured on an extracted LNA yet |
| `mu_min` | met on the schematic, 1.131 at slow_hot; not measured on an extracted LNA yet |
| `area` | the LNA has no layout yet |
| `s21_60g_mc` | met on the schematic, 28.62 dB in the worst of 30 samples; no mismatch run on an extracted LNA yet |
| `nf_band_mc` | met on the schematic, 3.17 dB in the worst of 30 samples; no mismatch run on an extracted LNA yet |
| `lv_soa` | the LNA holds no sg13_lv device until the bias DAC is built, so the dc bench prints no lv_vmax_v |
| `npn_vce` | met on the schematic, 1.521 V at slow_hot and code 0; not measured on an extracted LNA yet |

## Sweeps

S11, S21 and S22 come from CACE's sp sweep from 1 to 200 GHz, with the 57-66 GHz band shaded, and the noise figure from its noise sweep with the 50 ohm source referred to 290 K.

![LNA S11, 1 to 200 GHz](s11.png)

![LNA S21, 1 to 200 GHz](s21.png)

![LNA S22, 1 to 200 GHz](s22.png)

![LNA noise figure, 57 to 66 GHz](nf.png)

## Figure of merit

We compare the LNA with the high-gain mode of "A 60 GHz Broadband LNA With Joined Variable Gain Control and Switching in 22 nm FD-SOI" (Section IV, Table 2) by its equation (9):

    FoM = G (iP1dB / mW) (BW / MHz) / ((F - 1) (PDC / mW))

G and F are the power gain and the noise factor in linear terms. G is S21 at 60 GHz and F is taken from the least noise figure from 57 to 66 GHz, as the paper gives NFmin. BW is the span around the peak of S21 where S21 stays within 3 dB of the peak. Gain, iP1dB and PDC are signoff's figures at the corner. Where signoff did not measure a row, CACE's figure is taken and marked (CACE). iP1dB is read by the compression bench on a staircase of input levels, and a level held alone for 36 ns compresses further, so iP1dB and the figure of merit read high; `doc/benches/p1db.md` compares the two at each corner.

|  | typical | slow_hot | 22 nm paper, high gain |
|---|---|---|---|
| gain, S21 at 60 GHz (dB) | 31.16 | 23.52 | 20.2 |
| BW, -3 dB (GHz) | 19.79 | 19.89 | 18.5 |
| -3 dB band (GHz) | 53.70 to 73.49 | 50.91 to 70.80 |  |
| NF, least from 57 to 66 GHz (dB) | 2.80 at 57 GHz | 4.08 at 57 GHz | 3.3 |
| iP1dB (dBm) | -31.72 | -31.78 | -23.9 |
| PDC (mW) | 14.75 | 13.76 | 8.1 |
| FoM | 1303 | 138 | 856 |

## The run

|  |  |
|---|---|
| commit | ee2a9d423e069585bb280088bd7f5ceb25632385 |
| signoff | version 1.6c, verdict OPEN |
| CACE | version 2.13.0, 5 jobs, 173 s |

Each bench ran in CACE where it could, and fell back to plain ngspice where CACE failed on it.

| bench | run by | reason |
|---|---|---|
| `sp` | cace |  |
| `noise` | cace |  |
| `dc` | cace |  |
| `p1db` | cace |  |

## Rows

| row | measures | figure | cell |
|---|---|---|---|
| `s21_60g` | forward gain at 60 GHz | `sp.s21_60g_db` | lna |
| `s21_flat` | peak of S21 over the whole 1-200 GHz sweep, less the least S21 from 57 to 66 GHz | `sp.s21_droop_db` | lna |
| `nf_band` | greatest noise figure from 57 to 66 GHz, from .noise, with the 50 ohm source referred to 290 K | `noise.nf_max_db` | lna |
| `s11_band` | greatest input reflection from 57 to 66 GHz | `sp.s11_max_db` | lna |
| `mu_min` | least Edwards-Sinsky mu from 1 to 200 GHz; the row means mu above 1 | `sp.mu_min` | lna |
| `area` | core area, from the bounding box of the LNA's GDS (0.30 mm2) | `lna.area_um2` |  |
| `s21_60g_mc` | forward gain at 60 GHz in each of 30 fixed-seed mismatch samples | `sp.s21_60g_db` | lna |
| `nf_band_mc` | greatest noise figure from 57 to 66 GHz in each of 30 fixed-seed mismatch samples | `noise.nf_max_db` | lna |
| `lv_soa` | greatest DC voltage between any two terminals of any sg13_lv device (1.2 V devices, nominal plus 10%), at bias codes 0, 1 and 15 | `dc.lv_vmax_v` | lna |
| `npn_vce` | greatest DC collector-emitter voltage of any npn13G2 (the kit model's vce_max and the process specification's BVCEO target), at bias codes 0, 1 and 15 | `dc.npn_vce_max_v` | lna |
| `pdc` | DC power from the supply at the highest gain code | `dc.pdc_mw` | lna |
| `nf_band_low` | greatest noise figure from 57 to 66 GHz | `noise.nf_max_db` | lna |
| `ip1db` | input-referred 1 dB compression point at 60 GHz, by transient | `p1db.ip1db_dbm` | lna |
| `gain_range` | S21 at 60 GHz at bias DAC code 15 less S21 at code 1 | `gain.gain_range_db` | lna |
| `standby` | supply current at bias DAC code 0 | `dc.standby_ma` | lna |
| `k_min` | least Rollett K from 1 to 200 GHz | `sp.k_min` | lna |
| `s22_band` | greatest output reflection from 57 to 66 GHz | `sp.s22_max_db` | lna |
| `bias_spread` | spread of the stage-1 collector current over 30 fixed-seed mismatch samples | `dc.ic1_ma` | lna |
| `ldo_vout_low` | least LDO output over an input sweep from 2.5 to 3.3 V and loads from 0.1 to 10 mA | `line.vout_min_v` | ldo |
| `ldo_vout_high` | greatest LDO output over an input sweep from 2.5 to 3.3 V and loads from 0.1 to 10 mA | `line.vout_max_v` | ldo |
| `ldo_psrr_1mhz` | rejection of input ripple at 1 MHz with a 10 mA load | `psrr.psrr_1mhz_db` | ldo |
| `ldo_droop` | output droop for a load step from 0.5 to 10 mA in 10 ns, with no capacitor outside the LDO | `load.droop_mv` | ldo |
