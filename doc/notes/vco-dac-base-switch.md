# VCO: frequency 27 % low at 1.62 V

Seen: at mid-range the frequency fell 27 % from 1.8 to 1.62 V.
Cause: the DAC's base switch (minimum NMOS, source near 0.71 V) throttled the 68-unit branch: 4.5 of
6.9 uA flowed.
Fix: wider low-Vt switches: 97.2 / 100.3 / 98.9 MHz at 1.62 / 1.8 / 1.98 V (tt, code 32).
