# Replica bench refused a pulse that was there

Once pulse_centre came ahead of the current, the replica bench stopped with "no injected pulse: peak 2.465 mA over a residual of 0.290 mA" at tt. The residual is read where the current should be the tank's own, after taking off the same current eight output cycles (half a reference period) later. That stretch lay before the pulse_centre edge, so the later copy of it now held the pulse itself. The bench now reads the residual in the second half of the period after the edge, where neither the stretch nor its later copy holds a pulse, and it takes the injector delay at the differential current's sixteenth-harmonic centre, as the injector bench does, instead of the p pulse's centroid.
