* ============================================================================
* switches_standin.spice : behavioural switches with hand-set resistances
* ============================================================================
* Written for tests/test_switches_ron.py. Each switch is a B-source current
* that is the voltage across it over its resistance while its logic is true,
* and zero otherwise. A resistance is its base value times a shape of one
* node's voltage: of the pin for the VIN and RAMP switches, and of the plate
* for the VREFP and VREFN switches, so that the deck's 10 mV steps and
* chords give that product exactly. The shapes peak at the ends or the
* middle of the ranges swept:
*
*   switch   base (Ohm)                                shape         peak
*   VIN      400 410 420 430 440 450 460, 1000 1800   middle(VIN)   2 at 0.50 V
*            3500, BR 3000
*   VREFP    300 310 320 330 340 350 360, 600 1300    upper(plate)  1.8 at 0.10 V
*            2960
*   VREFN    200 210 220 230 240 250 260, 500 1000    lower(plate)  1.8 at 0.90 V
*            2000, BR 2160
*   RAMP     700                                      middle(RAMP)  2 at 0.50 V
*   TOP      150, REF 170                             none

.subckt adc_switches VIN VREFP VREFN VCM RAMP TRK SMP DU1 DU2 DU3 DU4 DU5 DU6 DU7 DB4 DB2 DB1 RMP
+ BU1 BU2 BU3 BU4 BU5 BU6 BU7 BB4 BB2 BB1 BR TOP REF VDD VSS

.func middle(x) = {1 + 4 * x * (1 - x)}
.func upper(x)  = {1 + 0.9 - x}
.func lower(x)  = {1 + x - 0.1}

* Logic levels as 0 or 1
BTRK  track   VSS  v = v(TRK, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BSMP  sample  VSS  v = v(SMP, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BRMP  rampon  VSS  v = v(RMP, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDU1  du1on   VSS  v = v(DU1, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDU2  du2on   VSS  v = v(DU2, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDU3  du3on   VSS  v = v(DU3, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDU4  du4on   VSS  v = v(DU4, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDU5  du5on   VSS  v = v(DU5, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDU6  du6on   VSS  v = v(DU6, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDU7  du7on   VSS  v = v(DU7, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDB4  db4on   VSS  v = v(DB4, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDB2  db2on   VSS  v = v(DB2, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BDB1  db1on   VSS  v = v(DB1, VSS) > v(VDD, VSS) / 2 ? 1 : 0

* VIN switches
BIBU1  BU1  VIN  i = v(track) * v(BU1, VIN) / (400  * middle(v(VIN, VSS)))
BIBU2  BU2  VIN  i = v(track) * v(BU2, VIN) / (410  * middle(v(VIN, VSS)))
BIBU3  BU3  VIN  i = v(track) * v(BU3, VIN) / (420  * middle(v(VIN, VSS)))
BIBU4  BU4  VIN  i = v(track) * v(BU4, VIN) / (430  * middle(v(VIN, VSS)))
BIBU5  BU5  VIN  i = v(track) * v(BU5, VIN) / (440  * middle(v(VIN, VSS)))
BIBU6  BU6  VIN  i = v(track) * v(BU6, VIN) / (450  * middle(v(VIN, VSS)))
BIBU7  BU7  VIN  i = v(track) * v(BU7, VIN) / (460  * middle(v(VIN, VSS)))
BIBB4  BB4  VIN  i = v(track) * v(BB4, VIN) / (1000 * middle(v(VIN, VSS)))
BIBB2  BB2  VIN  i = v(track) * v(BB2, VIN) / (1800 * middle(v(VIN, VSS)))
BIBB1  BB1  VIN  i = v(track) * v(BB1, VIN) / (3500 * middle(v(VIN, VSS)))
BIBR   BR   VIN  i = v(track) * v(BR, VIN)  / (3000 * middle(v(VIN, VSS)))

* VREFP switches
BPBU1  BU1  VREFP  i = (1 - v(track)) * v(du1on) * v(BU1, VREFP) / (300  * upper(v(BU1, VSS)))
BPBU2  BU2  VREFP  i = (1 - v(track)) * v(du2on) * v(BU2, VREFP) / (310  * upper(v(BU2, VSS)))
BPBU3  BU3  VREFP  i = (1 - v(track)) * v(du3on) * v(BU3, VREFP) / (320  * upper(v(BU3, VSS)))
BPBU4  BU4  VREFP  i = (1 - v(track)) * v(du4on) * v(BU4, VREFP) / (330  * upper(v(BU4, VSS)))
BPBU5  BU5  VREFP  i = (1 - v(track)) * v(du5on) * v(BU5, VREFP) / (340  * upper(v(BU5, VSS)))
BPBU6  BU6  VREFP  i = (1 - v(track)) * v(du6on) * v(BU6, VREFP) / (350  * upper(v(BU6, VSS)))
BPBU7  BU7  VREFP  i = (1 - v(track)) * v(du7on) * v(BU7, VREFP) / (360  * upper(v(BU7, VSS)))
BPBB4  BB4  VREFP  i = (1 - v(track)) * v(db4on) * v(BB4, VREFP) / (600  * upper(v(BB4, VSS)))
BPBB2  BB2  VREFP  i = (1 - v(track)) * v(db2on) * v(BB2, VREFP) / (1300 * upper(v(BB2, VSS)))
BPBB1  BB1  VREFP  i = (1 - v(track)) * v(db1on) * v(BB1, VREFP) / (2960 * upper(v(BB1, VSS)))

* VREFN switches
BNBU1  BU1  VREFN  i = (1 - v(track)) * (1 - v(du1on))  * v(BU1, VREFN) / (200  * lower(v(BU1, VSS)))
BNBU2  BU2  VREFN  i = (1 - v(track)) * (1 - v(du2on))  * v(BU2, VREFN) / (210  * lower(v(BU2, VSS)))
BNBU3  BU3  VREFN  i = (1 - v(track)) * (1 - v(du3on))  * v(BU3, VREFN) / (220  * lower(v(BU3, VSS)))
BNBU4  BU4  VREFN  i = (1 - v(track)) * (1 - v(du4on))  * v(BU4, VREFN) / (230  * lower(v(BU4, VSS)))
BNBU5  BU5  VREFN  i = (1 - v(track)) * (1 - v(du5on))  * v(BU5, VREFN) / (240  * lower(v(BU5, VSS)))
BNBU6  BU6  VREFN  i = (1 - v(track)) * (1 - v(du6on))  * v(BU6, VREFN) / (250  * lower(v(BU6, VSS)))
BNBU7  BU7  VREFN  i = (1 - v(track)) * (1 - v(du7on))  * v(BU7, VREFN) / (260  * lower(v(BU7, VSS)))
BNBB4  BB4  VREFN  i = (1 - v(track)) * (1 - v(db4on))  * v(BB4, VREFN) / (500  * lower(v(BB4, VSS)))
BNBB2  BB2  VREFN  i = (1 - v(track)) * (1 - v(db2on))  * v(BB2, VREFN) / (1000 * lower(v(BB2, VSS)))
BNBB1  BB1  VREFN  i = (1 - v(track)) * (1 - v(db1on))  * v(BB1, VREFN) / (2000 * lower(v(BB1, VSS)))
BNBR   BR   VREFN  i = (1 - v(track)) * (1 - v(rampon)) * v(BR, VREFN)  / (2160 * lower(v(BR, VSS)))

* RAMP switch
BRBR   BR   RAMP  i = (1 - v(track)) * v(rampon) * v(BR, RAMP) / (700 * middle(v(RAMP, VSS)))

* Top-plate switches
BTOP   TOP  VCM   i = v(sample) * v(TOP, VCM) / 150
BREF   REF  VCM   i = v(sample) * v(REF, VCM) / 170

.ends adc_switches
