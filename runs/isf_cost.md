# Cost of one ISF edge

Run of revision 6a80277 with uncommitted changes by `make isf-cost`, on the drawn core as sign-off simulates it, at tt,
band centre (Vtune 0.5 V), each deck alone in one ngspice process. The long form is the isf
bench of revision 9b3090e on this revision's netlist.

## 1 Profile of the long form

The long form took 206.6 s of CPU. ngspice's analysis time is split as in the following table.

| part | CPU, s | share |
|---|---|---|
| operating point | 0.0 | 0.0% |
| pilot | 6.6 | 3.2% |
| noise analyses (six) | 0.3 | 0.2% |
| reference | 51.5 | 24.9% |
| injected, diff | 48.3 | 23.4% |
| injected, outp | 48.8 | 23.6% |
| injected, tail | 50.6 | 24.5% |

Within a step the shares were measured on the long form's pilot lengthened to 12 ns,
3797 steps taking 12.72 s (3.35 ms a step). Each variant below removes one part.

| variant | transient, s | share of the step |
|---|---|---|
| varactors joined as one of vm = 27 a side | 5.98 | 53.0% |
| the gm cell's resistance network merged | 9.23 | 27.5% |
| injection sources removed | 9.80 | 23.0% |

## 2 Levers

Each lever moves one setting of this revision's bench from the long form's; each is held against
the long form (Gamma_rms within 3%, c0 within 3% of Gamma_rms, L(1 MHz) within 0.3 dB).

| lever | what moves | CPU, s | ratio to long form | holds |
|---|---|---|---|---|
| long | this revision's bench at the long form's settings | 201.3 | 0.974 | yes |
| longer | the same with 30 cycles before the first injection | 241.9 | 1.171 | no |
| settle3 | kick scaled by the pilot, injections from 3 cycles | 200.8 | 0.972 | no |
| settle | kick scaled by the pilot, injections from 6 cycles | 197.7 | 0.957 | yes |
| step | a step of T/50.5 | 107.6 | 0.521 | yes |
| spacing | injections 6 cycles apart | 157.2 | 0.761 | yes |
| all | settle, step and spacing | 82.3 | 0.398 | yes |
| netlist | the long form on the gm cell's reduced network | 147.3 | 0.713 | yes |
| final | this revision's isf bench on the reduced network | 56.7 | 0.274 | yes |

Figures of lever 'long' against the long form.

| figure | long form | lever | change |
|---|---|---|---|
| Gamma_rms, diff | 0.76302 | 0.76497 | +0.25% |
| c0, diff | -0.0079737 | -0.009955 | -0.26% of Gamma_rms |
| Gamma_rms, outp | 0.43054 | 0.42922 | -0.31% |
| c0, outp | 0.14093 | 0.14005 | -0.21% of Gamma_rms |
| Gamma_rms, tail | 0.10063 | 0.10181 | +1.16% |
| c0, tail | -0.14656 | -0.14925 | -2.67% of Gamma_rms |
| L(1 MHz), dBc/Hz | -106.38 | -106.37 | +0.008 dB |

Figures of lever 'longer' against the long form.

| figure | long form | lever | change |
|---|---|---|---|
| Gamma_rms, diff | 0.76302 | 0.76403 | +0.13% |
| c0, diff | -0.0079737 | -0.013084 | -0.67% of Gamma_rms |
| Gamma_rms, outp | 0.43054 | 0.42942 | -0.26% |
| c0, outp | 0.14093 | 0.13889 | -0.48% of Gamma_rms |
| Gamma_rms, tail | 0.10063 | 0.10243 | +1.78% |
| c0, tail | -0.14656 | -0.14978 | -3.19% of Gamma_rms |
| L(1 MHz), dBc/Hz | -106.38 | -106.4 | -0.022 dB |

Figures of lever 'settle3' against the long form.

| figure | long form | lever | change |
|---|---|---|---|
| Gamma_rms, diff | 0.76302 | 0.7752 | +1.60% |
| c0, diff | -0.0079737 | -0.012743 | -0.63% of Gamma_rms |
| Gamma_rms, outp | 0.43054 | 0.43488 | +1.01% |
| c0, outp | 0.14093 | 0.13977 | -0.27% of Gamma_rms |
| Gamma_rms, tail | 0.10063 | 0.10264 | +1.99% |
| c0, tail | -0.14656 | -0.15003 | -3.44% of Gamma_rms |
| L(1 MHz), dBc/Hz | -106.38 | -106.45 | -0.072 dB |

Figures of lever 'settle' against the long form.

| figure | long form | lever | change |
|---|---|---|---|
| Gamma_rms, diff | 0.76302 | 0.76369 | +0.09% |
| c0, diff | -0.0079737 | -0.0082119 | -0.03% of Gamma_rms |
| Gamma_rms, outp | 0.43054 | 0.4292 | -0.31% |
| c0, outp | 0.14093 | 0.13985 | -0.25% of Gamma_rms |
| Gamma_rms, tail | 0.10063 | 0.1004 | -0.24% |
| c0, tail | -0.14656 | -0.14736 | -0.79% of Gamma_rms |
| L(1 MHz), dBc/Hz | -106.38 | -106.4 | -0.016 dB |

Figures of lever 'step' against the long form.

| figure | long form | lever | change |
|---|---|---|---|
| Gamma_rms, diff | 0.76302 | 0.76194 | -0.14% |
| c0, diff | -0.0079737 | -0.013119 | -0.67% of Gamma_rms |
| Gamma_rms, outp | 0.43054 | 0.42659 | -0.92% |
| c0, outp | 0.14093 | 0.13964 | -0.30% of Gamma_rms |
| Gamma_rms, tail | 0.10063 | 0.099949 | -0.68% |
| c0, tail | -0.14656 | -0.14721 | -0.64% of Gamma_rms |
| L(1 MHz), dBc/Hz | -106.38 | -106.42 | -0.038 dB |

Figures of lever 'spacing' against the long form.

| figure | long form | lever | change |
|---|---|---|---|
| Gamma_rms, diff | 0.76302 | 0.76754 | +0.59% |
| c0, diff | -0.0079737 | -0.011055 | -0.40% of Gamma_rms |
| Gamma_rms, outp | 0.43054 | 0.43153 | +0.23% |
| c0, outp | 0.14093 | 0.13783 | -0.72% of Gamma_rms |
| Gamma_rms, tail | 0.10063 | 0.1018 | +1.16% |
| c0, tail | -0.14656 | -0.14782 | -1.25% of Gamma_rms |
| L(1 MHz), dBc/Hz | -106.38 | -106.42 | -0.038 dB |

Figures of lever 'all' against the long form.

| figure | long form | lever | change |
|---|---|---|---|
| Gamma_rms, diff | 0.76302 | 0.76162 | -0.18% |
| c0, diff | -0.0079737 | -0.0065254 | +0.19% of Gamma_rms |
| Gamma_rms, outp | 0.43054 | 0.428 | -0.59% |
| c0, outp | 0.14093 | 0.13869 | -0.52% of Gamma_rms |
| Gamma_rms, tail | 0.10063 | 0.10167 | +1.03% |
| c0, tail | -0.14656 | -0.14655 | +0.01% of Gamma_rms |
| L(1 MHz), dBc/Hz | -106.38 | -106.44 | -0.061 dB |

Figures of lever 'netlist' against the long form.

| figure | long form | lever | change |
|---|---|---|---|
| Gamma_rms, diff | 0.76302 | 0.76436 | +0.18% |
| c0, diff | -0.0079737 | -0.0092138 | -0.16% of Gamma_rms |
| Gamma_rms, outp | 0.43054 | 0.43017 | -0.09% |
| c0, outp | 0.14093 | 0.13895 | -0.46% of Gamma_rms |
| Gamma_rms, tail | 0.10063 | 0.10057 | -0.06% |
| c0, tail | -0.14656 | -0.14564 | +0.91% of Gamma_rms |
| L(1 MHz), dBc/Hz | -106.38 | -106.42 | -0.045 dB |

Figures of lever 'final' against the long form.

| figure | long form | lever | change |
|---|---|---|---|
| Gamma_rms, diff | 0.76302 | 0.76225 | -0.10% |
| c0, diff | -0.0079737 | -0.0082933 | -0.04% of Gamma_rms |
| Gamma_rms, outp | 0.43054 | 0.42739 | -0.73% |
| c0, outp | 0.14093 | 0.13804 | -0.67% of Gamma_rms |
| Gamma_rms, tail | 0.10063 | 0.1012 | +0.56% |
| c0, tail | -0.14656 | -0.14496 | +1.59% of Gamma_rms |
| L(1 MHz), dBc/Hz | -106.38 | -106.46 | -0.081 dB |
