# pulse_fft cases

Each folder holds the two files that the channel bench writes, `s21.txt` (frequency, Re S21, Im S21) and `pulse.txt` (time, output, incident wave). The known answers use a Gaussian incident pulse, so nothing of it lies above the 100 GHz end of S21.

The known-answer cases are given in the table below.

| Folder | S21, f = 0.2 to 100 GHz in 200 MHz steps | Output, t = 0 to 600 ps in 1 ps steps |
|---|---|---|
| delay | exp(-j w T) | x(t - T) |
| lowpass | exp(-j w T) / (1 + j w tau) | x convolved with exp(-t/tau)/tau, delayed by T (exponentially modified Gaussian, closed form with erfc) |

The incident pulse is x(t) = A exp(-(t - t0)^2 / (2 sigma^2)) with A = 0.15 V, t0 = 100 ps, sigma = 10 ps, T = 100 ps and tau = 15 ps.

The other folders must make the tool exit non-zero. In `garbled_s21` line 7 carries a trailing character, in `garbled_pulse` line 10 has two columns, `empty` has an empty `s21.txt`, and `missing` has no `pulse.txt`. Scaled, delayed, inverted and perturbed variants of the known answers are written by the test program itself.
