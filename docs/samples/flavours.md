# Ilbend: the fixed-width flavours

Layout: drawn, extracted and checked. R and C of every line from ngspice of the kit device at Magic's extracted length; predictions from Eq. 25.2 (Chapter 25 Resistors, 25.1 Sheet resistance and the square count) with N_U from our Laplace solver. Timing spec: ../shared/spec/timing.yaml beside the repository, sha256 ce97af7794f2.

## Flavour figures (ngspice of the kit devices)

| member | flavour | legs (um) | s/W | R_sq (ohm/sq) | dW (um) | R_h (ohm) | C (aF/um) | C heads (fF) | N_U |
|---|---|---|---|---|---|---|---|---|---|
| ilbend_high_po_0p35 | res_high_po_0p35 | 7.57, 9.3, 7.57 | 1.3714 | 297.18 | -0.0817 | 375.0 | 137.9 | 0.609 | 2.48743 |
| ilbend_high_po_0p69 | res_high_po_0p69 | 3.41, 2.12, 2.12, 2.12, 3.41 | 0.6957 | 316.58 | -0.0439 | 213.4 | 180.9 | 0.827 | 1.80040 |
| ilbend_high_po_1p41 | res_high_po_1p41 | 7.19, 5.18, 7.19 | 0.3404 | 316.58 | -0.0295 | 137.3 | 266.1 | 1.271 | 1.41641 |
| ilbend_high_po_2p85 | res_high_po_2p85 | 7.73, 4.28, 7.73 | 0.1684 | 316.58 | -0.0501 | 73.0 | 429.3 | 2.148 | 1.20821 |
| ilbend_high_po_5p73 | res_high_po_5p73 | 14.93, 8.6, 14.93 | 0.0838 | 316.58 | -0.1170 | 34.0 | 746.8 | 3.905 | 1.09088 |
| ilbend_xhigh_po_0p35 | res_xhigh_po_0p35 | 1.25, 0.3, 1.25 | 1.3714 | 1883.03 | -0.0214 | 293.8 | 137.9 | 0.609 | 2.48743 |
| ilbend_xhigh_po_0p69 | res_xhigh_po_0p69 | 3.29, 2, 3.29 | 0.6957 | 2005.97 | +0.0001 | 201.6 | 173.9 | 0.793 | 1.80040 |
| ilbend_xhigh_po_1p41 | res_xhigh_po_1p41 | 5.01, 3, 5.01 | 0.3404 | 2005.96 | +0.0002 | 116.1 | 250.3 | 1.183 | 1.41641 |
| ilbend_xhigh_po_2p85 | res_xhigh_po_2p85 | 7.73, 4.28, 7.73 | 0.1684 | 2005.98 | +0.0004 | 65.6 | 402.9 | 1.963 | 1.20821 |
| ilbend_xhigh_po_5p73 | res_xhigh_po_5p73 | 12.63, 6.3, 12.63 | 0.0838 | 2005.95 | +0.0007 | 38.5 | 708.2 | 3.524 | 1.09088 |

## Prediction against ngspice of the kit device at Magic's length

Each gate: predicted, ngspice, error (limit). R against the kit device at Magic's l; f3dB and the 50 % step delay (far end loaded) against the 20-segment ladder.

| member | Magic l (um) | R predicted (ohm) | R ngspice (ohm) | R error (limit) | f3dB predicted (GHz) | f3dB ladder (GHz) | f3dB error (limit) | step delay predicted (ps) | step delay ladder (ps) | step delay error (limit) |
|---|---|---|---|---|---|---|---|---|---|---|
| ilbend_high_po_0p35 | 26.100 | 29297.8 | 29644.1 | -1.17 % (+-2.0 %) | 3.1707 | 3.1011 | +2.25 % (+-5.0 %) | 215.00 | 218.05 | -1.40 % (+-5.0 %) |
| ilbend_high_po_0p69 | 17.860 | 9164.5 | 9168.8 | -0.05 % (+-2.0 %) | 10.4101 | 10.3954 | +0.14 % (+-5.0 %) | 66.86 | 66.90 | -0.07 % (+-5.0 %) |
| ilbend_high_po_1p41 | 23.340 | 5657.1 | 5623.5 | +0.60 % (+-2.0 %) | 9.0961 | 9.1953 | -1.08 % (+-5.0 %) | 48.99 | 48.62 | +0.76 % (+-5.0 %) |
| ilbend_high_po_2p85 | 26.400 | 3142.9 | 3128.8 | +0.45 % (+-2.0 %) | 9.0968 | 9.1708 | -0.81 % (+-5.0 %) | 34.61 | 34.39 | +0.62 % (+-5.0 %) |
| ilbend_high_po_5p73 | 50.880 | 2928.0 | 2937.8 | -0.33 % (+-2.0 %) | 3.1621 | 3.1426 | +0.62 % (+-5.0 %) | 64.04 | 64.40 | -0.55 % (+-5.0 %) |
| ilbend_xhigh_po_0p35 | 4.460 | 26001.0 | 26145.9 | -0.55 % (+-2.0 %) | 12.1872 | 12.0882 | +0.82 % (+-5.0 %) | 160.48 | 161.40 | -0.57 % (+-5.0 %) |
| ilbend_xhigh_po_0p69 | 10.920 | 32566.8 | 32145.6 | +1.31 % (+-2.0 %) | 4.3696 | 4.4694 | -2.23 % (+-5.0 %) | 220.35 | 217.17 | +1.46 % (+-5.0 %) |
| ilbend_xhigh_po_1p41 | 16.800 | 24435.5 | 24130.0 | +1.27 % (+-2.0 %) | 2.9087 | 2.9757 | -2.25 % (+-5.0 %) | 191.65 | 188.73 | +1.55 % (+-5.0 %) |
| ilbend_xhigh_po_2p85 | 26.400 | 18870.6 | 18710.3 | +0.86 % (+-2.0 %) | 1.6148 | 1.6409 | -1.59 % (+-5.0 %) | 201.65 | 199.25 | +1.20 % (+-5.0 %) |
| ilbend_xhigh_po_5p73 | 43.980 | 15500.6 | 15471.6 | +0.19 % (+-2.0 %) | 0.7184 | 0.7212 | -0.38 % (+-5.0 %) | 297.30 | 296.38 | +0.31 % (+-5.0 %) |

## Drawn body (our solver) against its parts and Magic

| member | squares, solved whole | legs/W + n_U N_U | difference (limit +-0.1 %) | Magic's l/W | Magic against ours |
|---|---|---|---|---|---|
| ilbend_high_po_0p35 | 74.80437 | 74.80342 | +0.0013 % | 74.57143 | -0.31 % |
| ilbend_high_po_0p69 | 26.30331 | 26.30304 | +0.0010 % | 25.88406 | -1.59 % |
| ilbend_high_po_1p41 | 16.70534 | 16.70515 | +0.0011 % | 16.55319 | -0.91 % |
| ilbend_high_po_2p85 | 9.34408 | 9.34274 | +0.0144 % | 9.26316 | -0.87 % |
| ilbend_high_po_5p73 | 8.89516 | 8.89380 | +0.0153 % | 8.87958 | -0.18 % |
| ilbend_xhigh_po_0p35 | 12.98222 | 12.97485 | +0.0568 % | 12.74286 | -1.84 % |
| ilbend_xhigh_po_0p69 | 16.03564 | 16.03558 | +0.0004 % | 15.82609 | -1.31 % |
| ilbend_xhigh_po_1p41 | 12.06720 | 12.06686 | +0.0029 % | 11.91489 | -1.26 % |
| ilbend_xhigh_po_2p85 | 9.34408 | 9.34274 | +0.0144 % | 9.26316 | -0.87 % |
| ilbend_xhigh_po_5p73 | 7.69444 | 7.68961 | +0.0628 % | 7.67539 | -0.25 % |

## The line's models against the 20-segment ladder (far end loaded)

| flavour | l (um) | R (kohm) | C (fF) | C_L/C | ladder 20 t50 (ps) | 10 vs 20 t50 | ladder 20 f3dB (GHz) | 10 vs 20 f3dB | Elmore T_D / t50 | Elmore ln2 T_D | Elmore f3dB | pi t50 | pi f3dB | kit t50 | kit f3dB | kit f3dB, far end open |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| res_high_po_0p35 | 26.10 | 29.64 | 4.21 | 1.950 | 218.05 | -0.017 % | 0.5553 | -0.054 % | 1.4014 | -2.9 % | -6.2 % | -9.3 % | +0.5 % | -3.4 % | -6.3 % | -17.8 % |
| res_high_po_0p69 | 17.86 | 9.17 | 4.06 | 2.021 | 66.90 | -0.017 % | 1.8054 | -0.052 % | 1.4025 | -2.8 % | -6.0 % | -9.1 % | +0.5 % | -2.8 % | -6.1 % | -17.7 % |
| res_high_po_1p41 | 23.34 | 5.62 | 7.48 | 1.097 | 48.62 | -0.023 % | 2.6045 | -0.084 % | 1.3816 | -4.2 % | -9.0 % | -13.7 % | +1.0 % | -4.3 % | -9.0 % | -17.7 % |
| res_high_po_2p85 | 26.40 | 3.13 | 13.48 | 0.609 | 34.39 | -0.026 % | 3.8706 | -0.123 % | 1.3596 | -5.8 % | -12.1 % | -18.5 % | +1.7 % | -5.8 % | -12.1 % | -17.7 % |
| res_high_po_5p73 | 50.88 | 2.94 | 41.90 | 0.196 | 64.40 | -0.020 % | 2.2166 | -0.187 % | 1.3300 | -7.8 % | -16.2 % | -24.7 % | +2.6 % | -7.8 % | -16.2 % | -17.7 % |
| res_xhigh_po_0p35 | 4.46 | 26.15 | 1.22 | 6.703 | 161.40 | -0.007 % | 0.7063 | -0.018 % | 1.4282 | -1.0 % | -2.2 % | -3.3 % | +0.1 % | -1.0 % | -2.3 % | -17.7 % |
| res_xhigh_po_0p69 | 10.92 | 32.15 | 2.69 | 3.047 | 217.17 | -0.013 % | 0.5424 | -0.037 % | 1.4137 | -2.0 % | -4.4 % | -6.6 % | +0.2 % | -2.0 % | -4.4 % | -17.7 % |
| res_xhigh_po_1p41 | 16.80 | 24.13 | 5.39 | 1.523 | 188.73 | -0.020 % | 0.6533 | -0.066 % | 1.3934 | -3.4 % | -7.4 % | -11.1 % | +0.7 % | -3.4 % | -7.4 % | -17.7 % |
| res_xhigh_po_2p85 | 26.40 | 18.71 | 12.60 | 0.651 | 199.25 | -0.026 % | 0.6644 | -0.118 % | 1.3620 | -5.6 % | -11.7 % | -18.0 % | +1.6 % | -5.6 % | -11.7 % | -17.7 % |
| res_xhigh_po_5p73 | 43.98 | 15.47 | 34.67 | 0.237 | 296.38 | -0.022 % | 0.4779 | -0.179 % | 1.3332 | -7.6 % | -15.7 % | -24.0 % | +2.5 % | -7.6 % | -15.7 % | -17.7 % |

Limits: 10 vs 20 segments within +-0.5 % (tolerances.ladder_convergence); each model inside its closed-form band +- 0.005 (model / ladder - 1; Elmore T_D / t50 as a ratio): elmore_delay_ratio [1.3201, 1.4427]; elmore_f3db_error [-0.1778, +0.0000]; pi_t50_error [-0.2680, +0.0000]; pi_f3db_error [+0.0000, +0.0278]; kit_t50_error [-0.0849, +0.0000]; kit_f3db_error [-0.1778, +0.0000]; kit_open_f3db_error [-0.1778, -0.1778].
## Squares: our Laplace solver

Finite volumes, 5 nested meshes graded towards the vertices (q = 2), Richardson extrapolation with order 2. Shape squares are N minus the straight squares.

**Straight strip 3.7 x 0.69 um** (reference: L/W = 5.36232)

| mesh | columns x rows | film cells | CG iterations | squares |
|---|---|---|---|---|
| 0 | 28 x 5 | 140 | 57 | 5.36232 |
| 1 | 56 x 10 | 560 | 80 | 5.36232 |
| 2 | 112 x 20 | 2240 | 189 | 5.36232 |
| 3 | 224 x 40 | 8960 | 417 | 5.36232 |
| 4 | 448 x 80 | 35840 | 903 | 5.36232 |
| extrapolated | | | | **5.36232** +- 0.0e+00 |

Order estimated from the three finest meshes: exact on every mesh.

**Right-angle corner, arms 4 W (N - 8)** (reference: tolerances.laplace.corner_squares 0.558 +- 0.005, Chapter 25 Resistors, 25.1)

| mesh | columns x rows | film cells | CG iterations | squares |
|---|---|---|---|---|
| 0 | 20 x 20 | 144 | 82 | 0.61908 |
| 1 | 40 x 40 | 576 | 124 | 0.57580 |
| 2 | 80 x 80 | 2304 | 291 | 0.56318 |
| 3 | 160 x 160 | 9216 | 646 | 0.55986 |
| 4 | 320 x 320 | 36864 | 1386 | 0.55901 |
| extrapolated | | | | **0.55873** +- 2.3e-05 |

Order estimated from the three finest meshes: 1.97.

**U-turn, gap = W, legs 4 W (N - 8)** (reference: tolerances.laplace.uturn_squares_gap_eq_w 2.11 +- 0.005, Chapter 25 Resistors, 25.1)

| mesh | columns x rows | film cells | CG iterations | squares |
|---|---|---|---|---|
| 0 | 12 x 19 | 168 | 92 | 2.23982 |
| 1 | 24 x 38 | 672 | 145 | 2.14940 |
| 2 | 48 x 76 | 2688 | 337 | 2.12235 |
| 3 | 96 x 152 | 10752 | 769 | 2.11513 |
| 4 | 192 x 304 | 43008 | 1658 | 2.11328 |
| extrapolated | | | | **2.11266** +- 6.7e-05 |

Order estimated from the three finest meshes: 1.96.

**U-turn squares N_U against s/W** (ilbend/data/uturn_squares.json)

| s/W | N_U | error estimate | N_U - s/W |
|---|---|---|---|
| 0.05 | 1.03791 | 1.3e-04 | 0.98791 |
| 0.075 | 1.07759 | 1.3e-04 | 1.00259 |
| 0.1 | 1.11473 | 1.5e-04 | 1.01473 |
| 0.125 | 1.15005 | 1.6e-04 | 1.02505 |
| 0.15 | 1.18398 | 1.7e-04 | 1.03398 |
| 0.2 | 1.24871 | 2.0e-04 | 1.04871 |
| 0.25 | 1.31035 | 2.4e-04 | 1.06035 |
| 0.3 | 1.36974 | 2.7e-04 | 1.06974 |
| 0.4 | 1.48371 | 1.0e-04 | 1.08371 |
| 0.5 | 1.59335 | 1.1e-04 | 1.09335 |
| 0.6 | 1.70012 | 1.2e-04 | 1.10012 |
| 0.7 | 1.80493 | 7.8e-05 | 1.10493 |
| 0.8 | 1.90838 | 8.2e-05 | 1.10838 |
| 0.9 | 2.01087 | 8.6e-05 | 1.11087 |
| 1 | 2.11266 | 6.7e-05 | 1.11266 |
| 1.25 | 2.36529 | 6.0e-05 | 1.11529 |
| 1.5 | 2.61648 | 6.5e-05 | 1.11648 |
| 1.75 | 2.86702 | 6.0e-05 | 1.11702 |
| 2 | 3.11726 | 5.7e-05 | 1.11726 |
| 2.5 | 3.61743 | 1.2e-04 | 1.11743 |
| 3 | 4.11746 | 1.2e-04 | 1.11746 |

Corner: 0.55873 squares (error 2.3e-05).
