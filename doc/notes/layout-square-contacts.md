# layout: square gate contact read as a strip

The contact sorter in layout/frontend.tcl (geometry) files a generated cell's contacts as diffusion strips when they are taller than wide. For the 0.5 um nfet of the enable inverter and the pull-downs it filed the 0.17 um gate contact as a third strip and found no gate contact at all, because after scaling to um the contact's height exceeds its width by a rounding error.

A contact now counts as a strip only when it is taller than wide by 0.01 um or more. Every existing cell sorts as before, and the centroid offsets and LVS of the matched pairs are unchanged.
