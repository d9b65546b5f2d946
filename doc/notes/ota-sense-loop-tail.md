# Slow first-stage common-mode settling

The PMOS loads hold their own drains through two resistors. With 2 MOhm and no bypass the first-stage common-mode loop rang for microseconds after each phase edge, and with larger loads (96 um2 and up) it settled with a tail of several microseconds. The held operating point of the loop benches then missed the transient by 45 to 80 mV on the outputs, because the op holds CMFB fixed and multiplies a 0.5 mV first-stage error by the second-stage gain.

The sense resistors are 1 MOhm, each bridged by 0.5 pF. A 2 pF bridge removed the tail as well, but it loads x1 and x2 differentially and cost 15 degrees of phase margin (71.5 to 56.7 degrees at typical).
