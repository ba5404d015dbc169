# Second simulation of L(1 MHz)

The core runs as the isf bench ran it at tt (build/signoff/vco2g44.sim.isf/spec/isf/tt, run.sp sha256 932cf001ba4c),
with that run's header, models and cells, the extracted gm cell among them, at code
7 and Vtune 0.5 V. The bench's injection sources and noise probes carry no
current in a transient without injections and are left out. Each run starts from the operating point
with the bench's charge kick and steps at a fixed 50th of the bench's period.

## 1. Noise sources

trnoise current sources are sized from the bench's .noise figures, with every density scaled by a
factor K. The white run holds the diff probe's white level across the tank (OUTN to OUTP) and the tail
probe's white level from TAIL to VSS, sampled at the time step. The 1/f run holds the 1/f parts of the
OUTP-TAIL and tail probes, each k = f_low (S_low - S_white), sampled once a period. The two parts add,
as the parts of the ISF budget do.
Each probe's densities are the shares of the cells that its injection carries, as the ISF budget counts them: every cell for the diff probe, the gm cell for the OUTP-TAIL probe and the bias cell for the tail probe.

A step of a 50th of the period suffices, because the error of a fixed step repeats every
cycle and does not diffuse, and the white samples, joined by straight lines, lose
0.011 dB at f0 and 0.10 dB at 3 f0. The quiet run, without sources, reaches at
most 1.1e-04 of the timing change of the white run at K = 100, and 1.1e-03 of the
Allan variance of the 1/f run, over the same lags.

## 2. Phase diffusion

The rising zero crossings after 40 cycles, less an ideal clock fitted to them, give the
timing deviation x. In the white run a line through the mean square of x(n + m) - x(n) over
m = 1 to 8 cycles gives the slope c, and L = c f0^2 / df^2. In the 1/f run
the Allan variance of the fractional frequency stands on a plateau of 2 ln2 h, averaged over lags
from 20 cycles to a 6th of the record, and L = h f0^2 / (2 df^3).
K is divided out of c and h, and each is averaged over the two factors. The figures of the two halves
of a record show its statistical scatter.

ngspice fills the pool that trnoise draws from at start-up from its process id, and neither
.option seed nor setseed reaches it. A rerun therefore draws other samples, and its figures move
by about the scatter of the halves.

## 3. Runs

The runs of revision 444ba36 were made by `make pn-second-simulation`
(`doc/calc/pn_second_simulation.py --run build/signoff/vco2g44.sim.isf/spec/isf/tt`), with at most two ngspice processes at once. They are listed in the
following table, at a period of 409.88 ps. The CPU time is 1945 s in all.

| run | K | cycles | figure / K | halves / K | L(1 MHz), dBc/Hz | CPU, s |
|---|---|---|---|---|---|---|
| white | 100 | 404 | c = 1.563e-18 s | 1.08e-18, 1.99e-18 | -110.31 | 536 |
| white | 1000 | 405 | c = 3.065e-18 s | 3.51e-18, 2.68e-18 | -107.38 | 503 |
| flicker | 100 | 1003 | h = 4.151e-12 | 3.87e-12, 3.91e-12 | -109.09 | 389 |
| flicker | 1000 | 1003 | h = 4.158e-12 | 3.84e-12, 5.4e-12 | -109.08 | 431 |
| quiet | - | 204 | - | - | - | 86 |

The mean square timing change of the white runs over m cycles, divided by m T and by K, is listed in
the following table. It equals c where the timing diffuses.

| lag, cycles | K = 100 | K = 1000 |
|---|---|---|
| 1 | 1.772e-18 | 2.240e-18 |
| 2 | 1.749e-18 | 2.339e-18 |
| 3 | 1.734e-18 | 2.525e-18 |
| 4 | 1.746e-18 | 2.670e-18 |
| 5 | 1.721e-18 | 2.802e-18 |
| 6 | 1.649e-18 | 2.858e-18 |
| 7 | 1.614e-18 | 2.886e-18 |
| 8 | 1.590e-18 | 2.918e-18 |

The Allan variance of the 1/f runs, divided by K, is listed in the following table.

| lag, cycles | K = 100 | K = 1000 |
|---|---|---|
| 20 | 6.569e-12 | 6.526e-12 |
| 28 | 6.060e-12 | 6.612e-12 |
| 40 | 5.179e-12 | 6.463e-12 |
| 56 | 4.717e-12 | 6.001e-12 |
| 80 | 5.266e-12 | 5.168e-12 |
| 113 | 6.121e-12 | 4.652e-12 |
| 160 | 6.372e-12 | 4.923e-12 |

## 4. Comparison

The second simulation and the ISF figures of the same run folder are compared in the following table.

| part | second simulation, dBc/Hz | ISF, dBc/Hz |
|---|---|---|
| white, tank and tail | -108.61 | -108.64 |
| 1/f, OUTP-TAIL and tail | -109.08 | -107.65 |
| total | -105.83 | -105.11 |

The total is -106.64 dBc/Hz at K = 100 and -105.14 dBc/Hz at
K = 1000, +1.51 dB apart, while the halves of one record differ by up to 2.6 dB.
The second simulation lies -0.72 dB from the ISF figure, so the two agree within 1.5 dB.
