# ngspice vectors after linearize

The quantizer and dacdrv testbenches resample their outputs with `linearize`, which makes a new current plot. Vectors made with `let` before it (the half-supply level, the sample counts) are not visible there, and every expression using them failed, so the first quantizer run reported that no comparator had a trip point.
The scalars are now copied into the new plot by name (`let vmid = {$tranplot}.vmid`), and results go back the same way.
A comparison must be written with `gt` or `lt` in these scripts, because `>` in a `let` line is taken as output redirection and silently writes a file.
