# dcloop: integrator offset against the residual check

The first sign-off run with the drawn frontend voided 5 of the 150 offset samples (sample 7 at every corner), because the loop residual V(outp) - V(outn) reached 11.0 to 12.1 mV, over the 10 mV at which a run is taken as unsettled. The loop was settled (vctl 1.18 to 1.33 V, in range). The residual is the integrator's own input offset, and its sigma was 3.8 mV at tt, so about one part in a hundred lands above 10 mV.

The input pair dominates. With the mirror loads at four times the area (w=2 l=8) the sigma stayed at 3.6 mV, and with the pair at 32 um^2 (w=32 l=1) it fell to 2.2 mV, with the worst of 30 samples at 5.4 mV. Both changes are kept. The pair's gates ride on the tail in weak inversion, so the larger pair leaves the channel bandwidth unchanged (1377 against 1365 MHz at tt) and the loop margin at 78 deg or more.

    signoff sim signoff/camtia.toml offset --corner tt --samples 30 --out /tmp/off_b
    signoff sim signoff/camtia.toml ac loop --corner tt,ss_hot,ff_cold --out /tmp/off_c
