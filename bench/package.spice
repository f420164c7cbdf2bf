* ----------------------------------------------------------------------
* package.spice
* Supply through the package of the two-channel benches
* ----------------------------------------------------------------------

* The bench source and its decoupling are on the host side. VDD and VSS
* are the die's rails after the package, and VSS is not node 0.
vdd          HOSTVDD     0        {vdd}
chost        HOSTVDD     0        100p

* VDD and VSS each through 1 nH and 0.5 ohm
rpackagevdd  HOSTVDD     PACKAGEVDD  0.5
lpackagevdd  PACKAGEVDD  VDD         1n
rpackagevss  0           PACKAGEVSS  0.5
lpackagevss  PACKAGEVSS  VSS         1n
