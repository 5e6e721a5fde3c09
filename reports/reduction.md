# Reduction

Written by `igrc reduce` (src/reduce/ and src/spef/) in run local-20261220T1036Z.

1024 nets were reduced, 672 of the training set (loads 0, 10 and 50 fF) and 352 of the unseen set (loads 5 and 25 fF), each a ladder of build/wires/ with one load at its far end. The *R_NET form also carries the sky130_fd_sc_hd__clkbuf_8 A pin capacitance of 3.417 fF (rise_capacitance in igrc's Liberty at tt), and the *D_NET form leaves it to OpenSTA. 1024 nets were written as SPEF and 0 were refused for their poles. Reduction, writing and reading back took 1.15 CPU-seconds of igrc.

Each row gives the least and the greatest value over the driver pins and loads of one wire, for the nets written. Elmore is the delay at the receiver pin, and p1 (the dominant pole) and p2 are the poles of its two-pole response. The pi is set against the values of a uniform line, C/6, 12R/25 and 5C/6, where R and C are Magic's totals of the wire alone, so the load and the pin move the ratios away from 1.

## Training set

| layer | wire | Elmore least (ps) | Elmore greatest (ps) | p1 least (1/ns) | p1 greatest (1/ns) | p2 least (1/ns) | p2 greatest (1/ns) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| met1 | s25 | 0.1998 | 2.250 | -5644 | -450.5 | -58861 | -42768 |
| met2 | s25 | 0.2423 | 2.744 | -4636 | -369.2 | -48355 | -34917 |
| met3 | s25 | 0.1938 | 2.128 | -5833 | -477.6 | -48221 | -31407 |
| met4 | s25 | 0.2265 | 2.505 | -4944 | -405.1 | -44020 | -29089 |
| met1 | s50 | 0.3781 | 3.560 | -3085 | -287.0 | -26212 | -18052 |
| met2 | s50 | 0.4236 | 4.059 | -2749 | -251.6 | -23061 | -15738 |
| met3 | s50 | 0.2599 | 2.397 | -4518 | -428.3 | -30032 | -17814 |
| met4 | s50 | 0.2938 | 2.777 | -3966 | -369.0 | -27231 | -16556 |
| met1 | s100 | 0.8765 | 6.326 | -1368 | -163.5 | -10124 | -6666 |
| met2 | s100 | 0.9162 | 6.820 | -1309 | -151.6 | -9577 | -6232 |
| met3 | s100 | 0.4161 | 2.956 | -2893 | -353.3 | -18325 | -9537 |
| met4 | s100 | 0.4494 | 3.335 | -2667 | -312.0 | -16829 | -9015 |
| met1 | s200 | 2.441 | 12.43 | -499.7 | -84.92 | -3431 | -2185 |
| met2 | s200 | 2.423 | 12.87 | -503.5 | -81.89 | -3439 | -2164 |
| met3 | s200 | 0.8285 | 4.167 | -1469 | -257.1 | -9745 | -4622 |
| met4 | s200 | 0.8491 | 4.534 | -1429 | -235.1 | -9409 | -4489 |
| met1 | s400 | 7.839 | 26.91 | -156.8 | -40.45 | -1043 | -659.5 |
| met2 | s400 | 7.525 | 27.05 | -163.4 | -40.11 | -1085 | -678.3 |
| met3 | s400 | 2.056 | 6.990 | -595.6 | -158.7 | -4017 | -1986 |
| met4 | s400 | 2.005 | 7.286 | -609.5 | -151.3 | -4128 | -1991 |
| met1 | s800 | 27.72 | 64.95 | -44.48 | -17.44 | -292.6 | -191.6 |
| met2 | s800 | 26.08 | 63.78 | -47.26 | -17.69 | -310.8 | -201.1 |
| met3 | s800 | 6.121 | 14.24 | -200.9 | -80.95 | -1337 | -757.8 |
| met4 | s800 | 5.742 | 14.21 | -213.9 | -80.64 | -1431 | -783.5 |
| met1 | s1600 | 103.8 | 177.4 | -11.89 | -6.642 | -77.95 | -55.24 |
| met2 | s1600 | 96.61 | 170.6 | -12.77 | -6.878 | -83.73 | -58.53 |
| met3 | s1600 | 20.69 | 35.19 | -59.57 | -33.87 | -392.3 | -260.8 |
| met4 | s1600 | 18.92 | 33.77 | -65.11 | -35.14 | -429.8 | -276.8 |

The pi against the uniform line:

| layer | wire | c_near / (C/6) least | greatest | r / (12R/25) least | greatest | c_far / (5C/6) least | greatest |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| met1 | s25 | 0.9949 | 1.647 | 1.478 | 2.034 | 2.172 | 22.51 |
| met2 | s25 | 1.044 | 1.675 | 1.492 | 2.036 | 2.175 | 22.96 |
| met3 | s25 | 0.8511 | 1.628 | 1.418 | 2.029 | 2.012 | 20.43 |
| met4 | s25 | 1.071 | 1.743 | 1.466 | 2.035 | 1.983 | 20.90 |
| met1 | s50 | 0.9448 | 1.686 | 1.327 | 2.004 | 1.695 | 13.31 |
| met2 | s50 | 0.9108 | 1.666 | 1.331 | 2.006 | 1.728 | 13.90 |
| met3 | s50 | 0.5136 | 1.486 | 1.242 | 1.988 | 1.714 | 12.63 |
| met4 | s50 | 0.6566 | 1.561 | 1.280 | 1.997 | 1.716 | 13.36 |
| met1 | s100 | 0.9511 | 1.717 | 1.209 | 1.952 | 1.397 | 7.651 |
| met2 | s100 | 0.8902 | 1.684 | 1.206 | 1.955 | 1.431 | 8.095 |
| met3 | s100 | 0.3383 | 1.369 | 1.111 | 1.915 | 1.499 | 7.480 |
| met4 | s100 | 0.4053 | 1.415 | 1.136 | 1.931 | 1.514 | 8.070 |
| met1 | s200 | 0.9708 | 1.697 | 1.124 | 1.861 | 1.218 | 4.434 |
| met2 | s200 | 0.9188 | 1.673 | 1.121 | 1.869 | 1.243 | 4.706 |
| met3 | s200 | 0.3266 | 1.273 | 1.027 | 1.797 | 1.340 | 4.436 |
| met4 | s200 | 0.3342 | 1.296 | 1.041 | 1.820 | 1.359 | 4.810 |
| met1 | s400 | 0.9861 | 1.610 | 1.069 | 1.715 | 1.115 | 2.715 |
| met2 | s400 | 0.9521 | 1.601 | 1.068 | 1.731 | 1.131 | 2.864 |
| met3 | s400 | 0.4390 | 1.195 | 0.9834 | 1.630 | 1.223 | 2.766 |
| met4 | s400 | 0.4096 | 1.202 | 0.9887 | 1.659 | 1.241 | 2.978 |
| met1 | s800 | 0.9955 | 1.464 | 1.038 | 1.523 | 1.059 | 1.839 |
| met2 | s800 | 0.9759 | 1.469 | 1.037 | 1.543 | 1.068 | 1.916 |
| met3 | s800 | 0.6064 | 1.130 | 0.9716 | 1.440 | 1.136 | 1.892 |
| met4 | s800 | 0.5653 | 1.129 | 0.9708 | 1.470 | 1.151 | 2.006 |
| met1 | s1600 | 1.001 | 1.303 | 1.020 | 1.329 | 1.030 | 1.409 |
| met2 | s1600 | 0.9902 | 1.312 | 1.020 | 1.348 | 1.034 | 1.447 |
| met3 | s1600 | 0.7599 | 1.076 | 0.9765 | 1.270 | 1.077 | 1.448 |
| met4 | s1600 | 0.7252 | 1.074 | 0.9735 | 1.294 | 1.088 | 1.507 |

The largest values at a receiver pin, over every net of the set (reduce::pick):

| value | net | node | largest |
| --- | --- | --- | ---: |
| Elmore delay | clkbuf_8_X_met1_s1600_c50 | far | 177.4 ps |
| \|m1\| | clkbuf_8_X_met1_s1600_c50 | far | 1.7736e-10 s |
| \|m2\| | clkbuf_8_X_met1_s1600_c50 | far | 2.7190e-20 s^2 |
| \|m3\| | clkbuf_8_X_met1_s1600_c50 | far | 4.1027e-30 s^3 |

## Unseen set

| layer | wire | Elmore least (ps) | Elmore greatest (ps) | p1 least (1/ns) | p1 greatest (1/ns) | p2 least (1/ns) | p2 greatest (1/ns) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| met1 | s70 | 0.9596 | 2.619 | -1160 | -400.2 | -14453 | -11572 |
| met2 | s70 | 1.049 | 2.894 | -1059 | -362.0 | -13133 | -10440 |
| met3 | s70 | 0.5453 | 1.483 | -2077 | -715.1 | -18405 | -13722 |
| met4 | s70 | 0.6136 | 1.692 | -1830 | -623.8 | -17148 | -12802 |
| met1 | s300 | 6.193 | 12.13 | -193.0 | -91.89 | -1470 | -1158 |
| met2 | s300 | 6.103 | 12.23 | -195.7 | -90.92 | -1497 | -1174 |
| met3 | s300 | 1.782 | 3.476 | -683.4 | -328.6 | -4466 | -3121 |
| met4 | s300 | 1.809 | 3.645 | -670.9 | -311.3 | -4394 | -3071 |
| met1 | s1200 | 65.15 | 87.86 | -18.87 | -13.63 | -125.6 | -103.0 |
| met2 | s1200 | 61.27 | 84.17 | -20.05 | -14.19 | -133.6 | -108.7 |
| met3 | s1200 | 13.45 | 18.09 | -91.75 | -67.08 | -600.3 | -469.2 |
| met4 | s1200 | 12.53 | 17.31 | -98.44 | -69.90 | -643.9 | -493.4 |
| met1 | L150_450 | 19.03 | 30.56 | -64.06 | -37.95 | -442.8 | -349.8 |
| met2 | L150_450 | 18.22 | 29.94 | -66.85 | -38.61 | -463.4 | -364.0 |
| met3 | L150_450 | 4.461 | 7.136 | -275.9 | -166.0 | -1798 | -1290 |
| met4 | L150_450 | 4.311 | 7.129 | -285.2 | -165.4 | -1855 | -1313 |
| met1 | L600_200 | 31.38 | 46.64 | -39.01 | -25.24 | -264.6 | -211.3 |
| met2 | L600_200 | 29.79 | 45.24 | -41.07 | -25.94 | -279.1 | -221.4 |
| met3 | L600_200 | 6.920 | 10.25 | -178.1 | -116.9 | -1164 | -862.1 |
| met4 | L600_200 | 6.575 | 10.05 | -187.3 | -118.8 | -1223 | -889.4 |
| met1 | s2400 | 239.1 | 284.2 | -5.156 | -4.294 | -33.92 | -29.51 |
| met2 | s2400 | 222.6 | 267.8 | -5.538 | -4.550 | -36.45 | -31.46 |

The pi against the uniform line:

| layer | wire | c_near / (C/6) least | greatest | r / (12R/25) least | greatest | c_far / (5C/6) least | greatest |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| met1 | s70 | 1.254 | 1.618 | 1.553 | 1.901 | 2.233 | 5.840 |
| met2 | s70 | 1.212 | 1.587 | 1.557 | 1.906 | 2.303 | 6.127 |
| met3 | s70 | 0.7523 | 1.290 | 1.443 | 1.858 | 2.237 | 5.680 |
| met4 | s70 | 0.8565 | 1.363 | 1.480 | 1.878 | 2.294 | 6.038 |
| met1 | s300 | 1.134 | 1.491 | 1.238 | 1.607 | 1.335 | 2.192 |
| met2 | s300 | 1.103 | 1.475 | 1.243 | 1.622 | 1.368 | 2.297 |
| met3 | s300 | 0.5245 | 0.9814 | 1.117 | 1.495 | 1.449 | 2.270 |
| met4 | s300 | 0.5188 | 0.9969 | 1.135 | 1.528 | 1.488 | 2.412 |
| met1 | s1200 | 1.046 | 1.215 | 1.073 | 1.244 | 1.088 | 1.289 |
| met2 | s1200 | 1.036 | 1.217 | 1.075 | 1.258 | 1.098 | 1.317 |
| met3 | s1200 | 0.7459 | 0.9229 | 1.014 | 1.174 | 1.146 | 1.343 |
| met4 | s1200 | 0.7121 | 0.9080 | 1.016 | 1.191 | 1.165 | 1.387 |
| met1 | L150_450 | 1.077 | 1.348 | 1.134 | 1.412 | 1.173 | 1.588 |
| met2 | L150_450 | 1.059 | 1.345 | 1.139 | 1.429 | 1.192 | 1.643 |
| met3 | L150_450 | 0.6155 | 0.9220 | 1.044 | 1.309 | 1.263 | 1.663 |
| met4 | L150_450 | 0.5841 | 0.9160 | 1.052 | 1.336 | 1.291 | 1.743 |
| met1 | L600_200 | 1.061 | 1.289 | 1.105 | 1.336 | 1.131 | 1.438 |
| met2 | L600_200 | 1.047 | 1.289 | 1.108 | 1.353 | 1.146 | 1.479 |
| met3 | L600_200 | 0.6693 | 0.9164 | 1.028 | 1.246 | 1.207 | 1.505 |
| met4 | L600_200 | 0.6347 | 0.9051 | 1.033 | 1.269 | 1.231 | 1.568 |
| met1 | s2400 | 1.027 | 1.120 | 1.038 | 1.132 | 1.044 | 1.143 |
| met2 | s2400 | 1.021 | 1.122 | 1.040 | 1.141 | 1.049 | 1.157 |

The largest values at a receiver pin, over every net of the set (reduce::pick):

| value | net | node | largest |
| --- | --- | --- | ---: |
| Elmore delay | clkbuf_8_X_met1_s2400_c25 | far | 284.2 ps |
| \|m1\| | clkbuf_8_X_met1_s2400_c25 | far | 2.8417e-10 s |
| \|m2\| | clkbuf_8_X_met1_s2400_c25 | far | 6.7916e-20 s^2 |
| \|m3\| | clkbuf_8_X_met1_s2400_c25 | far | 1.5876e-29 s^3 |

## Nets refused for their poles

None. Every net has two real, negative and distinct poles at its receiver pin.

## Read-back

Both files of each of the 1024 nets written were read back with igrc's SPEF reader. Every value agreed with the written one within 5.000e-9 of it, and the largest difference was 4.968e-9 of the value.

## OpenSTA read check

Nets driven by sky130_fd_sc_hd__dlclkp_2 GCLK, sky130_fd_sc_hd__sdlclkp_4 GCLK, sky130_fd_sc_hd__dfxtp_1 Q, sky130_fd_sc_hd__dfrtp_4 Q, sky130_fd_sc_hd__dlxtp_1 Q, sky130_fd_sc_hd__dfxbp_1 Q, sky130_fd_sc_hd__dfxbp_1 Q_N and sky130_fd_sc_hd__clkbuf_8 X were read by OpenSTA, each form in its own session with igrc's Liberty at tt, and every session passed. That is 1024 nets and 2048 sessions, which took 135.6 CPU-seconds of OpenSTA and 36.8 s of wall time.

The first calculator of each form gates it, and the others are reported only. Delays are the wire delays from the driver pin to the receiver pin.

| form | calculator | gates | rising pi shown | wire rise least (ps) | wire rise greatest (ps) | wire fall least (ps) | wire fall greatest (ps) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| R_NET | dmp_ceff_elmore | yes | 1024 of 1024 | 0.1940 | 277.3 | 0 | 0 |
| R_NET | dmp_ceff_two_pole | no | 1024 of 1024 | 0 | 0 | 0 | 0 |
| R_NET | arnoldi | no | 0 of 1024 | 0 | 0 | 0 | 0 |
| D_NET | dmp_ceff_two_pole | yes | 1024 of 1024 | 0.1940 | 282.6 | 0.1940 | 280.9 |
| D_NET | dmp_ceff_elmore | no | 1024 of 1024 | 0.1940 | 277.3 | 0.1940 | 273.4 |

The total that report_net gives against the load igrc wrote (the pi of the *R_NET, and the network of the *D_NET plus the greater Liberty pin capacitance):

| form | written least (fF) | written greatest (fF) | largest difference (fF) |
| --- | ---: | ---: | ---: |
| R_NET | 6.319 | 234.5 | 0.000504 |
| D_NET | 6.319 | 234.5 | 0.000506 |

## Benchmark

reduce::bench::benchmark() ran after the nets, on a machine with 8 processors (AMD EPYC). The one-minute load average was 6.66 before it and 5.94 after it, so the times depend on what else ran.

| net | nodes | method | median (ms) | dense LU over method |
| --- | ---: | --- | ---: | ---: |
| tree | 10000 | path traversal | 1.647 | - |
| tree | 10000 | sparse Cholesky | 9.870 | - |
| mesh | 10000 | sparse Cholesky | 32.877 | - |
| tree | 1000 | path traversal | 0.124 | 1095.6 |
| tree | 1000 | sparse Cholesky | 0.825 | 165.4 |
| tree | 1000 | dense LU | 136.384 | 1.0 |
| mesh | 1000 | sparse Cholesky | 1.459 | 88.5 |
| mesh | 1000 | dense LU | 129.164 | 1.0 |
