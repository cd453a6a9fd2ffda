# Recorded delay run

The folders tt, slow and fast hold the 1 mV edge files (edge_up_0.001.txt and edge_down_0.001.txt) of
the delay testbench on the extracted tinsel_qdac. They let the tests run the flow from the waveforms
to a loop file without ngspice or signoff.

The original is the run of `tinsel delay specs/photodiode_400m.toml` at commit 7fd477d, on the layout
of `make layout`. Its pulse file is runs/delay_pulses.txt of that run, equal to the one of commit
37443e5 apart from the first line. The original files hold about 1500 rows each (1.15 MB in all).

## Thinning

The copies were made by

```
python tests/cases/delay_run/thin.py build/delay/photodiode_400m/spec/delay tests/cases/delay_run
```

which keeps the header line and a subset of the rows:

- every 40th row ahead of the test edge, which only leads up to it,
- every 8th row inside the two level windows of `delay.normalised_step`, so that the window means
  keep the spread of their samples,
- every row that a line through the kept rows either side would miss by more than 1 mV (clk, out),
  50 nA (the DAC currents, 5e-4 of full scale) or 1 uA (the supply current).

Times are written with 9 digits and the other columns with 5. Each file keeps about 230 rows.
thin.py also writes reference.txt, the full run's 50 % delay, centroid and up - down centroid of each
corner and branch and its pulse at every 0.05 Ts.

tests/test_flow.py requires the thinned folder to stay within 0.1 ps of each of those delays and
within 5e-4 of full scale of the pulse. At the time of the copy the largest differences were 0.05 ps
and 2.4e-4.
