* palm-channel rail regulator
*
* a node that can swing from vss to vddh is always shared by two stacked devices: a nmos
* cascode with its gate at vddd below and a pmos above. pmos devices that reach down towards
* vss sit in their own well, tied to their source, so that no well sees more than 3.3 V
* against a drain or gate

.subckt regulator_core vddh vddd vss vref set en rail sense

* enable in the vddd domain
xinvn enb en vss vss sg13_hv_nmos w=1u l=0.5u
xinvp enb en vddd vddd sg13_hv_pmos w=2u l=0.5u

* level shifter
xlsn1 lsa1 en vss vss sg13_hv_nmos w=4u l=0.5u $ wide, it must overpower the latch from a 1.08 V gate
xlsn2 lsa2 enb vss vss sg13_hv_nmos w=4u l=0.5u
xlsc1 lsx1 vddd lsa1 vss sg13_hv_nmos w=4u l=0.5u
xlsc2 lsx2 vddd lsa2 vss sg13_hv_nmos w=4u l=0.5u
xlsq1 lsx1 vddd hoff hoff sg13_hv_pmos w=2u l=0.5u
xlsq2 lsx2 vddd hon hon sg13_hv_pmos w=2u l=0.5u
xlsl1 hoff hon vddh vddh sg13_hv_pmos w=0.5u l=2u $ weak latch
xlsl2 hon hoff vddh vddh sg13_hv_pmos w=0.5u l=2u

* reference current from vref
xbsw nr enb vref vref sg13_hv_pmos w=2u l=0.5u
xrb nr nbias vss rppd w=0.5u l=1500u $ about 0.65 uA with the diode below
xbd nbias nbias vss vss sg13_hv_nmos w=0.5u l=1u $ small gates, the reference charges them at start-up
xbclr nbias enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* mirror up to vddh
xbm nbc nbias vss vss sg13_hv_nmos w=5u l=1u ng=10 $ ten times the reference
xbmc pb vddd nbc vss sg13_hv_nmos w=2u l=0.5u
xbp pb pb vddh vddh sg13_hv_pmos w=4u l=2u
xbup pb hon vddh vddh sg13_hv_pmos w=1u l=0.5u

* soft-start ramp
xssi ssm pb vddh vddh sg13_hv_pmos w=4u l=2u $ the mirror current into 1 pF, about 6 V/us
xssq ss vddd ssm ssm sg13_hv_pmos w=2u l=0.5u
xssc ss vss cap_cmim w=25.8u l=25.8u
xssd1 ss ss ssd1 vss sg13_hv_nmos w=4u l=1u $ clamp above 1.6 V at every corner, keeps ss off the pair
xssd2 ssd1 ssd1 ssd2 vss sg13_hv_nmos w=4u l=1u
xssd3 ssd2 ssd2 vss vss sg13_hv_nmos w=4u l=1u
xssclr ss enb vss vss sg13_hv_nmos w=1u l=0.5u

* first stage, degenerated pmos pair with the ramp beside the set input
xta sa pb vddh vddh sg13_hv_pmos w=10u l=2u
xtb sb pb vddh vddh sg13_hv_pmos w=10u l=2u
xrdeg sa sb vss rppd w=0.5u l=100u $ sets the loop gain-bandwidth with the 1 pF Miller capacitor
xina da set sa sa sg13_hv_pmos w=8u l=1u
xinss da ss sa sa sg13_hv_pmos w=8u l=1u $ the lower of set and ss leads
xinb n1 sense sb sb sg13_hv_pmos w=8u l=1u
xlda da da c1 vss sg13_hv_nmos w=10u l=2u $ wide, a low vgs lets the pair work from a low input
xldb n1 da c1 vss sg13_hv_nmos w=10u l=2u
xlds c1 en vss vss sg13_hv_nmos w=20u l=0.5u ng=2

* n1 waits at vref while disabled, so at enable the Miller capacitor pulls pg down to near the
* pass threshold at once. the switches in the load and driver sources block the path from
* vref through the input pair
xn1pre n1 en vref vref sg13_hv_pmos w=2u l=0.5u

* second stage
xdrv c2 n1 c3 vss sg13_hv_nmos w=30u l=2u ng=3 $ three times the first-stage load, no systematic offset
xdrvs c3 en vss vss sg13_hv_nmos w=20u l=0.5u ng=2
xdrvc pg vddd c2 vss sg13_hv_nmos w=6u l=0.5u ng=3
xsrc pg pb vddh vddh sg13_hv_pmos w=30u l=2u ng=3
xrz pg cz vss rppd w=1u l=20u $ nulling resistor, above 1/gm of the driver
xcc cz n1 cap_cmim w=25.8u l=25.8u $ 1 pF Miller capacitor
xpgup pg hon vddh vddh sg13_hv_pmos w=2u l=0.5u

* pass device and cascode
xpass mid pg vddh vddh sg13_hv_pmos w=100u l=0.5u ng=20
xcas rail vddd mid mid sg13_hv_pmos w=200u l=0.5u ng=40

* rail pull-down and bleed
xpd1 rail enb pdm vss sg13_hv_nmos w=10u l=0.5u ng=2
xpd2 pdm enb vss vss sg13_hv_nmos w=10u l=0.5u ng=2
xbleed rail vss vss rppd w=2u l=85u $ about 11 kohm, 100 uA at 1.1 V

.ends regulator_core

.subckt regulator vddh vddd vss vref set en rail
xcore vddh vddd vss vref set en rail rail regulator_core
.ends regulator
