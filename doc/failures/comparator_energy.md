# Comparator energy and standby current

## What failed
The first comparator took 2.4 pJ a decision at tt, and its standby current was 4 nA at ff_hot.

## Cause
The clocked latch supply fed current into the reset devices for the whole integration, and minimum-length SR input inverters conducted while both latch outputs rose together. The standby current came from the minimum-length devices of the NAND SR latch.

## Fix
A long always-on current limiter behind each small clocked switch and long-channel input inverters brought the energy to 1.6 pJ. L = 0.5 um for the NANDs, the clock inverter and the switches cut the standby current to 0.32 nA at ff_hot (`comparator_noise` deck, schematic).
