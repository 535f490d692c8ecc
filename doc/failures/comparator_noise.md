# Comparator noise with a 16 um^2 input pair

## What failed
With a 16 um^2 regular-threshold input pair the noise estimate was 115 uV rms, above the 100 uV design target.

## Cause
Flicker noise of the small pair reaches into the integration bandwidth.

## Fix
A 32 um^2 pair and a 6 um x 6 um integration capacitor bring the estimate to 90 uV at tt and 98 uV at ff_hot (`comparator_noise` deck, schematic, estimate from .noise).
