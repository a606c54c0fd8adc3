* palm-channel rail regulator
*
* with vddh and vddd up, no gate, drain and source pair sees more than 3.3 V at vddh = 3.6 V.
* a power-up ramp of vddh and vddd together from 0 V takes the gates of xlsl1 (hon against
* vddh) and xssi (pb against ssm) above the 3.3 V rating, because hon and ssm start at vss and
* only their 70 nA leakers lift them: failing, and no row covers it. a node that swings
* towards both rails is shared by a vddd-gated nmos cascode below and a pmos above, and pmos
* devices that reach down towards vss sit in a well tied to their own source. the drains of
* the nmos cascodes (lsx1, lsx2, pb, pg) still reach vddh while disabled, so their junction to
* the substrate carries the full vddh

.subckt regulator vddh vddd vss vref set en rail sense

* enable in the vddd domain
xinvn enb en vss vss sg13_hv_nmos w=1u l=0.5u $ drives only gates
xinvp enb en vddd vddd sg13_hv_pmos w=2u l=0.5u $ twice the nmos for a balanced edge

* level shifter
xlsn1 lsa1 en vss vss sg13_hv_nmos w=4u l=0.5u $ wide, must overpower the latch from a 1.08 V gate
xlsn2 lsa2 enb vss vss sg13_hv_nmos w=4u l=0.5u $ as xlsn1
xlsc1 lsx1 vddd lsa1 vss sg13_hv_nmos w=4u l=0.5u $ cascode, as wide as the input it guards
xlsc2 lsx2 vddd lsa2 vss sg13_hv_nmos w=4u l=0.5u $ as xlsc1
xlsq1 lsx1 vddd hoff hoff sg13_hv_pmos w=2u l=0.5u $ holds hoff above vddd while lsx1 is low
xlsq2 lsx2 vddd hon hon sg13_hv_pmos w=2u l=0.5u $ as xlsq1
xlsl1 hoff hon vddh vddh sg13_hv_pmos w=0.5u l=2u $ weak latch, easy to flip
xlsl2 hon hoff vddh vddh sg13_hv_pmos w=0.5u l=2u $ as xlsl1
xlsk hon vddd vddh vddh sg13_hv_pmos w=0.45u l=200u $ leaker of about 70 nA: holds hon at xlsq2's clamp while disabled, where it floated and could start near vss

* reference current from vref
xbsw nr enb vref vref sg13_hv_pmos w=2u l=0.5u $ switch, small drop at under 1 uA
xrb nr nbias vss rppd w=0.5u l=1500u $ about 0.8 Mohm, 0.5 to 0.9 uA over the corners
xbd nbias nbias vss vss sg13_hv_nmos w=0.5u l=1u $ small gates, the reference charges them at start-up
xbclr nbias enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ minimum, holds the mirror off

* mirror up to vddh
xbm nbc nbias vss vss sg13_hv_nmos w=5u l=1u ng=10 $ ten times the reference
xbmc pb vddd nbc vss sg13_hv_nmos w=2u l=0.5u $ cascode, low vgs at 7 uA
xbp pb pb vddh vddh sg13_hv_pmos w=2u l=1u $ short pmos sources keep pb light, so the bias starts fast
xbup pb hon vddh vddh sg13_hv_pmos w=1u l=0.5u $ minimum, lifts pb while disabled

* soft-start ramp
xssi ssm pb vddh vddh sg13_hv_pmos w=1.5u l=1u $ 3/4 of the mirror into 1 pF, about 4.5 V/us
xssq ss vddd ssm ssm sg13_hv_pmos w=2u l=0.5u $ cascode, keeps xssi inside its rating with ss at vss
xssk ssm vddd vddh vddh sg13_hv_pmos w=0.45u l=200u $ leaker of about 70 nA, as xlsk: holds ssm a threshold above vddd through xssq while disabled, where it leaked down to vss and left 3.5 V from pb to ssm on xssi
xssc ss vss cap_cmim w=25.8u l=25.8u $ 1 pF
xssd1 ss ss ssd1 vss sg13_hv_nmos w=4u l=1u $ clamp above 1.6 V at every corner, keeps ss off the pair
xssd2 ssd1 ssd1 ssd2 vss sg13_hv_nmos w=4u l=1u $ as xssd1
xssd3 ssd2 ssd2 vss vss sg13_hv_nmos w=4u l=1u $ as xssd1
xssclr ss enb vss vss sg13_hv_nmos w=1u l=0.5u $ empties 1 pF well inside the off time

* first stage, degenerated pmos pair with the ramp beside the set input
xta sa pb vddh vddh sg13_hv_pmos w=5u l=1u $ 2.5 times the mirror, 16 uA per side
xtb sb pb vddh vddh sg13_hv_pmos w=5u l=1u $ as xta
xrdeg sa sb vss rppd w=0.5u l=100u $ about 51 kohm, sets the loop gain-bandwidth with the 1 pF Miller capacitor
xina da set sa sa sg13_hv_pmos w=8u l=1u $ about 25 fF on the dac tap
xinss da ss sa sa sg13_hv_pmos w=8u l=1u $ as xina, the lower of set and ss leads
xinb n1 sense sb sb sg13_hv_pmos w=8u l=1u $ as xina
xlda da da c1 vss sg13_hv_nmos w=10u l=2u $ wide, a low vgs lets the pair work from a low input
xldb n1 da c1 vss sg13_hv_nmos w=10u l=2u $ as xlda
xlds c1 en vss vss sg13_hv_nmos w=20u l=0.5u ng=2 $ wide, a few mV at 32 uA

* n1 waits at vref while disabled, so at enable the Miller capacitor pulls pg down to near the
* pass threshold at once. the switches in the load and driver sources block the path from
* vref through the input pair
xn1pre n1 en vref vref sg13_hv_pmos w=2u l=0.5u $ charges n1 within the off time

* second stage
xdrv c2 n1 c3 vss sg13_hv_nmos w=30u l=2u ng=3 $ three times the first-stage load, no systematic offset
xdrvs c3 en vss vss sg13_hv_nmos w=20u l=0.5u ng=2 $ wide, a few mV at 48 uA
xdrvc pg vddd c2 vss sg13_hv_nmos w=18u l=0.5u ng=9 $ wide cascode, low vgs leaves xdrv room at vddd = 1.08 V
xsrc pg pb vddh vddh sg13_hv_pmos w=15u l=1u ng=3 $ 7.5 times the mirror, 48 uA
xrz pg cz vss rppd w=1u l=80u $ 21 kohm, its zero keeps the loop stable while the rail is below the load threshold
xcc cz n1 cap_cmim w=25.8u l=25.8u $ 1 pF Miller capacitor
xpgup pg hon vddh vddh sg13_hv_pmos w=2u l=0.5u $ lifts pg against the driver

* pass device and cascode
xpass mid pg vddh vddh sg13_hv_pmos w=100u l=0.5u ng=20 $ 4.5 mA at ff_hot, small enough that the n1 precharge does not turn it on
xcas rail vddd mid mid sg13_hv_pmos w=200u l=0.5u ng=40 $ its vsg sets the pass drain, about 2.4 V at 2.5 mA and ss_cold
xpassk mid vddd vddh vddh sg13_hv_pmos w=0.45u l=200u $ leaker of about 70 nA, as xssk: holds mid a threshold above vddd while disabled, where at ss and -20 C it leaked down to vss and left 3.58 V from pg to mid on xpass

* rail pull-down and bleed
xpd1 rail enb pdm vss sg13_hv_nmos w=10u l=0.5u ng=2 $ stacked pair, rail at vss within 0.4 us with 40 pF
xpd2 pdm enb vss vss sg13_hv_nmos w=10u l=0.5u ng=2 $ as xpd1
xbleed rail vss vss rppd w=2u l=85u $ about 11 kohm, 100 uA at 1.1 V

.ends regulator
