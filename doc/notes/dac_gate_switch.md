# DAC gate switches in weak inversion

dac_step at ss_cold read the I+ DAC current 24 % short 15 ns after a 0 to 12 step (first cut,
schematic). The bias line vbi held within 5 mV, but the switched gate lines crept up to it and
were still 17 mV low at 15 ns.

Cause: the transmission gates pass vb, about 0.8 V at ss_cold. With the bodies at the rails
both the nfet and the pfet see 0.8 V of source-body bias, so their thresholds rise to about
0.85 V against 0.8 to 0.82 V of gate drive, and the last tens of millivolts settle through
weak inversion.

Fix: low-Vt pass devices (nfet_01v8_lvt, pfet_01v8_lvt at L = 0.35 um). The same run then read
0.12 % with the measurement over three LO cycles (row dac_step_settle, limit 0.3 %).
