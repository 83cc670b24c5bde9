* self-test strongarm comparator with sr latch, pmos input for a low common mode
.subckt st_comparator vdd vss inp inn clk st_en out

* clock
xmckp clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; drives tail and four resets
xmckn clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mid-rail trip

* strongarm, evaluates while clk is high
xmtail tail clkb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; tail switch, sized with the pair
xminp nodep inp tail vdd sg13_lv_pmos w=24u l=0.75u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u ; 18 um2, 0.7 mV pair sigma
xminn nodeq inn tail vdd sg13_lv_pmos w=24u l=0.75u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u ; matched to xminp

* reference check offset
* while st_en is low, xmofs hangs its channel and source on nodep, so that side integrates slower
* and equal inputs read as the lna ahead by 4.8 to 18.9 mv. A dead path or a missing tone then fails
* the reference check, which a live reference wins by 28 mv or more. An extra input device did the
* same statically, but it kicked the detector outputs unequally and reversed the offset
xmenp st_en_b st_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; local inverse of st_en
xmenn st_en_b st_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; local inverse of st_en
xmofs nodep st_en_b offset vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 10.2 mv at tt, a fraction of a femtofarad, wide enough that a no-tone die at tt lost the check
xmdum nodeq vss dummy vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; always off, matches xmofs's drain on nodeq

xmlp outn outp nodep vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; cross-coupled pmos, 2 um2 so its offset stays under the pair's
xmlq outp outn nodeq vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matched to xmlp
xmln outn outp vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; cross-coupled nmos, 1 um2
xmlm outp outn vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matched to xmln
xmrp nodep clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset low
xmrq nodeq clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset low
xmro outn clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset low
xmrr outp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset low

* sr latch behind inverters
* the inverters give both strongarm outputs the same load whatever the latch holds, because
* a state-dependent load made the comparator flip its last verdict for inputs under 0.1 mV
xmip outpb outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light equal load on outp
xmin outpb outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light equal load on outp
xmiq outnb outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmip
xmiz outnb outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xmin
xms1 latq outpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand2 pull-up, set while outp wins
xms2 latq latqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand2 pull-up
xms3 latq outpb s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand2 series nmos
xms4 s1 latqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand2 series nmos
xmr1 latqb outnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand2 pull-up, reset while outn wins
xmr2 latqb latq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand2 pull-up
xmr3 latqb outnb r1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand2 series nmos
xmr4 r1 latq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand2 series nmos

* output buffer
xmo1p outb latq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; first stage
xmo1n outb latq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; first stage
xmo2p out outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives a logic input
xmo2n out outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a logic input

* wire loads
xw1 nodep vss cparasitic c=2f
xw2 nodeq vss cparasitic c=2f
xw3 outp vss cparasitic c=3f
xw4 outn vss cparasitic c=3f
xw5 out vss cparasitic c=5f
.ends st_comparator
