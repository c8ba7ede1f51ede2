# rssi bench: a clipped mirror reads positive

The bench first voided a run only for a dark reading at or below zero. With the standing copy made twice its size on purpose, the difference mirror clipped, and the dark reading came out at 1.0e-5 uA (the pfet's leakage) at tt. That passed the check while the error read 98% at 50 uA. A dark reading under 0.1 uA (1 mV on the 10 kohm load) now voids the run. That is ten thousand times the leakage and 17 times below the lowest dark reading of the 150 samples.
