* self-test strongarm comparator with sr latch, pmos input for a low common mode
.subckt st_comparator vdd vss inp inn clk out

* clock
xmckp clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=2p ad=1p ps=6u pd=1u ; drives tail and four resets
xmckn clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=1p ad=1p ps=3u pd=3u ; mid-rail trip

* strongarm, evaluates while clk is high
xmtail tail clkb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; tail switch, sized with the pair
xminp nodep inp tail vdd sg13_lv_pmos w=24u l=0.75u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u ; 18 um2, 0.7 mV pair sigma
xminn nodeq inn tail vdd sg13_lv_pmos w=24u l=0.75u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u ; matched to xminp
xmlp outn outp nodep vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; cross-coupled pmos, 2 um2 so its offset stays under the pair's
xmlq outp outn nodeq vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matched to xmlp
xmln outn outp vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; cross-coupled nmos, 1 um2
xmlm outp outn vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matched to xmln
xmrp nodep clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; reset low
xmrq nodeq clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; reset low
xmro outn clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; reset low
xmrr outp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; reset low

* sr latch, both inputs low during reset hold the verdict
xms1 s1 outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=1p ad=1p ps=3u pd=3u ; nor2 series pmos
xms2 latq latqb s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=1p ad=1p ps=3u pd=3u ; nor2 series pmos
xms3 latq outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; nor2 pull-down
xms4 latq latqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; nor2 pull-down
xmr1 r1 outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=1p ad=1p ps=3u pd=3u ; nor2 series pmos
xmr2 latqb latq r1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=1p ad=1p ps=3u pd=3u ; nor2 series pmos
xmr3 latqb outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; nor2 pull-down
xmr4 latqb latq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; nor2 pull-down

* output buffer
xmo1p outb latq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; first stage
xmo1n outb latq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; first stage
xmo2p out outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=1p ad=1p ps=3u pd=3u ; drives a logic input
xmo2n out outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; drives a logic input

* wire loads
xw1 nodep vss cparasitic c=2f
xw2 nodeq vss cparasitic c=2f
xw3 outp vss cparasitic c=3f
xw4 outn vss cparasitic c=3f
xw5 out vss cparasitic c=5f
.ends st_comparator
