# Leakage bench read gmin as leakage

## What failed
The first leakage run showed a 1.0 pA difference between the two top-plate switches at ff_hot, close to the 1.5 pA target.

## Cause
ngspice's default gmin of 1e-12 S across every junction reads as 1 pA a volt. Lower values (1e-18) did not converge at 0 C and returned nanoamperes of false current with only a warning.

## Fix
The leakage deck sets gmin to 1e-15 and abstol to 1e-16, which converge at every corner run. The difference is then 0.006 pA at ff_hot (schematic).
