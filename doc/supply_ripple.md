# Supply ripple: the model against the transistor loop

The supply_ripple row (at most 10 ps peak to peak at the output from a 10 mV peak-to-peak sine on vdd, 10 kHz
to 25 MHz, every corner and N) is judged on the model of bench model: the regulator's and V-to-I's transfer
from vdd to vdd_osc, vbp and vbn from .ac with the ring as its measured load, the ring's sensitivity to each,
the output buffer's and counter's own delay on vdd, and the loop's transfer (design review, R-27 and R-32).
`make supply-tones` checks that figure against the whole transistor loop with the sine on vdd, outside CI.

## How the check runs

tools/supply_tones.py fits the model at tt (a bench of its own through `signoff sim`, the ring extracted and
the other blocks schematic) and writes a plan: N = 16, the band and trim that the search and the trim table
give, the lock vctrl, and the model's figure at each tone. Each tone then runs as a bench of its own: the whole
transistor loop from the model's lock vctrl, 1.5 us to settle and three periods of the tone, with 10 mV peak to
peak on vdd. A quiet run, vdd steady, from the same start and as long as the longest tone, runs beside them.
Each tone's amplitude is fitted on the differences between clk_out's rising edges and the quiet run's, edge by
edge, so that the loop's own pull-in and drift cancel. Within 30% of the transistor figure is the agreement
asked for. `tools/supply_tones.py collect` prints the tables below from the run folder (build/supply_tones).

## Run of commit 0769605

Run on this machine (AMD EPYC, 8 logical cores), two tones at a time beside other simulations, with
`make supply-tones` and its default tones: 0.7 MHz, the model's worst from 0.5 MHz up rounded to 0.1 MHz
(1.2 MHz), and 5 MHz. Model and transistor loop at tt, N = 16, band 4, trim 4, vctrl 0.8575 V, ring
extracted, the other blocks schematic. The model's worst over the whole band is 9.010 ps at 20 kHz, where
three periods would take 150 us of the whole loop, so that tone was not run; from 0.5 MHz up its worst is
8.087 ps at 1.197 MHz. The whole-loop decks of that commit started the ring by forcing its first stage 0.3 V
below its seed; they now hold it by a switch (Design failures, section Closed loop). The tones were not run
again after that change.

The tables, as `tools/supply_tones.py collect` printed them:

| tone | model | transistor, clk_out | transistor, ring tap | single run, clk_out | quiet run alone | model / transistor | within 30% | CPU time |
|---|---|---|---|---|---|---|---|---|
| 0.70 MHz | 7.89 ps | 7.00 ps | 5.33 ps | 3.71 ps | 10.63 ps | 1.127 | yes | 51.9 min |
| 1.20 MHz | 8.09 ps | 8.63 ps | 7.74 ps | 13.33 ps | 10.63 ps | 0.938 | yes | 38.6 min |
| 5.00 MHz | 6.15 ps | 3.96 ps | 4.37 ps | 5.50 ps | 2.91 ps | 1.552 | miss | 19.5 min |

"Single run" fits the tone on the tone run's own edges alone, and "quiet run alone" fits the same tone on the
quiet run's edges: what the fit reads with no sine at all, from the loop's own pull-in. The quiet run took
51.9 CPU-minutes.

The ring's inputs, averaged over each reference cycle, swing at the tone by:

| tone | line | transistor | model's network | ring frequency, transistor |
|---|---|---|---|---|
| 0.70 MHz | vctrl | 27.34 uV |  | 18.2 kHz |
| 0.70 MHz | vdd_osc | 33.19 uV | 36.51 uV | 37.5 kHz |
| 0.70 MHz | vbp | 38.04 uV | 34.75 uV | 34.2 kHz |
| 0.70 MHz | vbn | 4.13 uV | 0.55 uV | 12.3 kHz |
| 1.20 MHz | vctrl | 93.82 uV |  | 62.4 kHz |
| 1.20 MHz | vdd_osc | 46.89 uV | 52.49 uV | 53.0 kHz |
| 1.20 MHz | vbp | 36.94 uV | 49.61 uV | 33.2 kHz |
| 1.20 MHz | vbn | 15.75 uV | 0.78 uV | 47.0 kHz |
| 5.00 MHz | vctrl | 160.28 uV |  | 106.6 kHz |
| 5.00 MHz | vdd_osc | 141.73 uV | 189.43 uV | 160.1 kHz |
| 5.00 MHz | vbp | 100.58 uV | 177.77 uV | 90.3 kHz |
| 5.00 MHz | vbn | 28.02 uV | 3.63 uV | 83.6 kHz |

## Reading

- At 0.7 MHz and at 1.2 MHz, the tone nearest the model's worst from 0.5 MHz up, the model is within 30% of
  the transistor loop (1.13 and 0.94 times).
- At 5 MHz the model reads 6.15 ps against 3.96 ps, 1.55 times, outside the 30%. The model errs high there: its
  network puts 1.34 times the transistor run's swing on vdd_osc and 1.77 times on vbp. The fit's floor is also
  near: the quiet run alone reads 2.91 ps at that tone. The miss stands in signoff/pending (supply_tones_5mhz);
  the transfer at 5 MHz has not been looked into further.
- vbn swings four to twenty times what the model's network gives it, and in the transistor runs its swing
  moves the ring by 12 to 84 kHz, as much as the other lines. Where that difference comes from has not been
  looked into.
- Only tt and N = 16 were run. The row is missed at ss_hot and ss_cold in the model (signoff/pending), and no
  tone was run there.
