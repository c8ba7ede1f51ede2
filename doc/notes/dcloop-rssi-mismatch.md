# dcloop: rssi gain mismatch at 50 uA

With the first cut's one-finger copy (w=1.5 l=0.5) and a w=40 l=1 difference mirror, the worst of 30 samples at tt was 6.3%, at 50 uA. The copy's gain against one tenth of the sink had a sigma of 1.3% at 50 uA and the mirror's 1.8%. The reading above dark is a small difference there (about 3 uA dark and 8 uA at 50 uA), and the threshold mismatch of each device (3.9 mV for the copy, 0.9 mV for each mirror half) shifts its current and with it its gm between the two points. The loop's offset current itself cancels, since the sink's increase is 50.000 uA in every sample.

The copy is now two units of the sink at 1:5, which gives a gain sigma of 0.8 to 1.0% at 50 uA, and the difference mirror is 2:1 at l=4 with 240 um^2 a unit (0.4 to 0.55%). The signal-strength section now draws 46 uA in the dark at tt, about twice the first cut. Over 30 samples at each of the five corners the worst error is 3.9% (ff_cold), and the dark reading stays between 1.7 and 6.6 uA.

    signoff sim signoff/modes.toml rssi --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 3 --out build/signoff/rssi
