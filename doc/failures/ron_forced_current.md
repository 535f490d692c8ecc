# On-resistance read with a forced current

## What failed
The first on-resistance sweep read 3 MOhm for the top-plate path.

## Cause
A 1 uA test current pushed the high-resistance path out of its linear region.

## Fix
The sweep puts 10 mV across each path and reads the drop across the switch pins.
