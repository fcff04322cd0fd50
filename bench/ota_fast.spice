* LUZCS ota in the 1 MHz mode: excess phase of both OTAs at mid-code, and the capacitor array with FSEL at VDD

* Supply
VDD vdd 0 {vdd}

* Each OTA is driven by half of the unit input on each side in antiphase, so
* that its inputs' common mode stays still. CT1 returns the tail to OUT, and a
* drive on one input alone would add CT1's common-mode current at OUT, a lead
* that belongs to the core's rows (q, f0) and not to the pair's excess phase.

* OTA1, mid-code, output held at 1.2 V, driven differentially
VINP1 inp1 0 1.2 ac 0.5
VINN1 inn1 0 1.2 ac 0.5 180
VOUT1 out1 0 1.2
XOTA1 vdd 0 inp1 inn1 out1 tail1 sfb1 luzcs_ota
VTAIL1 tail1 dac1 0

* OTA2, mid-code, output held at 1.2 V, driven differentially
VINP2 inp2 0 1.2 ac 0.5
VINN2 inn2 0 1.2 ac 0.5 180
VOUT2 out2 0 1.2
XOTA2 vdd 0 inp2 inn2 out2 tail2 sfb2 luzcs_ota
VTAIL2 tail2 dac2 0

* trim DAC at mid-code, the buffer's bias output parked on a bench source
.include spice/luzcs_trimdac.spice
BIREF 0 iref I=10u*(temper+273.15)/300.15
RTRIM5 vdd trim5 1k
RTRIM4 0 trim4 1k
RTRIM3 0 trim3 1k
RTRIM2 0 trim2 1k
RTRIM1 0 trim1 1k
RTRIM0 0 trim0 1k
VIBUF ibuf 0 0.8
XDAC vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 dac1 dac2 sfb1 sfb2 ibuf vdd enb luzcs_trimdac

* Capacitor array, one source on each top plate
VC1 c1 0 1.2 ac 1
VC2 c2 0 1.2 ac 1
XCAPS c1 c2 0 vdd vdd iref bp luzcs_caps

.control
save i(vout1) i(vout2) i(vc1) i(vc2) i(vtail1)
op
let tail_ua = abs(i(vtail1))*1e6
ac dec 20 10k 1g

* Output current against input voltage, so a positive gm reads 0 degrees
let ph1 = 180/pi*cph(i(vout1))
let ph2 = 180/pi*cph(i(vout2))
let gm1 = mag(i(vout1))
let gm2 = mag(i(vout2))
let c1 = mag(i(vc1))/(2*pi*real(frequency))
let c2 = mag(i(vc2))/(2*pi*real(frequency))

* inversion level of the pair: gm of one device over its half of the tail
let gm_over_id = gm1[0]/(op1.tail_ua*1e-6/2)
echo "tail_ua = $&op1.tail_ua"
echo "gm_over_id = $&gm_over_id"

set wr_singlescale
set wr_vecnames
wrdata ota.dat ph1 ph2 gm1 gm2 c1 c2
.endc

.end
