* LUZCS shared fixture: source impedance, load, PTAT reference and trim pins
* A deck sets .param code, drives src and supplies vdd.

XDUT vdd 0 in out iref trim5 trim4 trim3 trim2 trim1 trim0 en fsel luzcs_lpf

RSRC src in 1k
CLOAD out 0 5p
RLOAD out 0 100k

* 10 uA at 27 C, proportional to absolute temperature
BIREF 0 iref I=10u*(temper+273.15)/300.15

* trim pins follow the supply through 1 kOhm
ETRIM5 drive5 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
ETRIM4 drive4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
ETRIM3 drive3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
ETRIM2 drive2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
ETRIM1 drive1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
ETRIM0 drive0 0 vdd 0 {code - 2*floor(code/2)}
RTRIM5 drive5 trim5 1k
RTRIM4 drive4 trim4 1k
RTRIM3 drive3 trim3 1k
RTRIM2 drive2 trim2 1k
RTRIM1 drive1 trim1 1k
RTRIM0 drive0 trim0 1k

* EN follows the supply through 1 kOhm like the trim pins. A deck that sets
* en_edge (s) makes one 5 ns edge there, from en_start (1 runs, 0 powers down)
* to the other level.
.param en_start=1 en_edge=1e3
VENLEVEL en_level 0 pwl(0 {en_start} {en_edge} {en_start} {en_edge + 5n} {1 - en_start})
BEN drive_en 0 V=v(vdd)*v(en_level)
REN drive_en en 1k

* FSEL follows the supply through 1 kOhm like the trim pins: fsel = 0 runs
* the 500 kHz mode, fsel = 1 the 1 MHz mode. A deck that sets fsel_edge (s)
* makes one 5 ns edge there to the other level, and fsel_back a second one
* back to fsel.
.param fsel=0
.param fsel_edge=1e3 fsel_back=2e3
VFSELLEVEL fsel_level 0 pwl(0 {fsel} {fsel_edge} {fsel} {fsel_edge + 5n} {1 - fsel}
+ {fsel_back} {1 - fsel} {fsel_back + 5n} {fsel})
BFSEL drive_fsel 0 V=v(vdd)*v(fsel_level)
RFSEL drive_fsel fsel 1k
