v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -720 100 -720 100 680 -100 680 -100 -720 {}
B 5 -122.5 -702.5 -117.5 -697.5 {name=ip dir=in}
L 4 -120 -700 -100 -700 {}
T {ip} -95 -706 0 0 0.2 0.2 {}
B 5 -122.5 -682.5 -117.5 -677.5 {name=in dir=in}
L 4 -120 -680 -100 -680 {}
T {in} -95 -686 0 0 0.2 0.2 {}
B 5 -122.5 -662.5 -117.5 -657.5 {name=qp dir=in}
L 4 -120 -660 -100 -660 {}
T {qp} -95 -666 0 0 0.2 0.2 {}
B 5 -122.5 -642.5 -117.5 -637.5 {name=qn dir=in}
L 4 -120 -640 -100 -640 {}
T {qn} -95 -646 0 0 0.2 0.2 {}
B 5 -122.5 -622.5 -117.5 -617.5 {name=sel63 dir=in}
L 4 -120 -620 -100 -620 {}
T {sel63} -95 -626 0 0 0.2 0.2 {}
B 5 -122.5 -602.5 -117.5 -597.5 {name=sel62 dir=in}
L 4 -120 -600 -100 -600 {}
T {sel62} -95 -606 0 0 0.2 0.2 {}
B 5 -122.5 -582.5 -117.5 -577.5 {name=sel61 dir=in}
L 4 -120 -580 -100 -580 {}
T {sel61} -95 -586 0 0 0.2 0.2 {}
B 5 -122.5 -562.5 -117.5 -557.5 {name=sel60 dir=in}
L 4 -120 -560 -100 -560 {}
T {sel60} -95 -566 0 0 0.2 0.2 {}
B 5 -122.5 -542.5 -117.5 -537.5 {name=sel59 dir=in}
L 4 -120 -540 -100 -540 {}
T {sel59} -95 -546 0 0 0.2 0.2 {}
B 5 -122.5 -522.5 -117.5 -517.5 {name=sel58 dir=in}
L 4 -120 -520 -100 -520 {}
T {sel58} -95 -526 0 0 0.2 0.2 {}
B 5 -122.5 -502.5 -117.5 -497.5 {name=sel57 dir=in}
L 4 -120 -500 -100 -500 {}
T {sel57} -95 -506 0 0 0.2 0.2 {}
B 5 -122.5 -482.5 -117.5 -477.5 {name=sel56 dir=in}
L 4 -120 -480 -100 -480 {}
T {sel56} -95 -486 0 0 0.2 0.2 {}
B 5 -122.5 -462.5 -117.5 -457.5 {name=sel55 dir=in}
L 4 -120 -460 -100 -460 {}
T {sel55} -95 -466 0 0 0.2 0.2 {}
B 5 -122.5 -442.5 -117.5 -437.5 {name=sel54 dir=in}
L 4 -120 -440 -100 -440 {}
T {sel54} -95 -446 0 0 0.2 0.2 {}
B 5 -122.5 -422.5 -117.5 -417.5 {name=sel53 dir=in}
L 4 -120 -420 -100 -420 {}
T {sel53} -95 -426 0 0 0.2 0.2 {}
B 5 -122.5 -402.5 -117.5 -397.5 {name=sel52 dir=in}
L 4 -120 -400 -100 -400 {}
T {sel52} -95 -406 0 0 0.2 0.2 {}
B 5 -122.5 -382.5 -117.5 -377.5 {name=sel51 dir=in}
L 4 -120 -380 -100 -380 {}
T {sel51} -95 -386 0 0 0.2 0.2 {}
B 5 -122.5 -362.5 -117.5 -357.5 {name=sel50 dir=in}
L 4 -120 -360 -100 -360 {}
T {sel50} -95 -366 0 0 0.2 0.2 {}
B 5 -122.5 -342.5 -117.5 -337.5 {name=sel49 dir=in}
L 4 -120 -340 -100 -340 {}
T {sel49} -95 -346 0 0 0.2 0.2 {}
B 5 -122.5 -322.5 -117.5 -317.5 {name=sel48 dir=in}
L 4 -120 -320 -100 -320 {}
T {sel48} -95 -326 0 0 0.2 0.2 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=sel47 dir=in}
L 4 -120 -300 -100 -300 {}
T {sel47} -95 -306 0 0 0.2 0.2 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=sel46 dir=in}
L 4 -120 -280 -100 -280 {}
T {sel46} -95 -286 0 0 0.2 0.2 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=sel45 dir=in}
L 4 -120 -260 -100 -260 {}
T {sel45} -95 -266 0 0 0.2 0.2 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=sel44 dir=in}
L 4 -120 -240 -100 -240 {}
T {sel44} -95 -246 0 0 0.2 0.2 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=sel43 dir=in}
L 4 -120 -220 -100 -220 {}
T {sel43} -95 -226 0 0 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=sel42 dir=in}
L 4 -120 -200 -100 -200 {}
T {sel42} -95 -206 0 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=sel41 dir=in}
L 4 -120 -180 -100 -180 {}
T {sel41} -95 -186 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=sel40 dir=in}
L 4 -120 -160 -100 -160 {}
T {sel40} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=sel39 dir=in}
L 4 -120 -140 -100 -140 {}
T {sel39} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=sel38 dir=in}
L 4 -120 -120 -100 -120 {}
T {sel38} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=sel37 dir=in}
L 4 -120 -100 -100 -100 {}
T {sel37} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=sel36 dir=in}
L 4 -120 -80 -100 -80 {}
T {sel36} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=sel35 dir=in}
L 4 -120 -60 -100 -60 {}
T {sel35} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=sel34 dir=in}
L 4 -120 -40 -100 -40 {}
T {sel34} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=sel33 dir=in}
L 4 -120 -20 -100 -20 {}
T {sel33} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=sel32 dir=in}
L 4 -120 0 -100 0 {}
T {sel32} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=sel31 dir=in}
L 4 -120 20 -100 20 {}
T {sel31} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=sel30 dir=in}
L 4 -120 40 -100 40 {}
T {sel30} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=sel29 dir=in}
L 4 -120 60 -100 60 {}
T {sel29} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=sel28 dir=in}
L 4 -120 80 -100 80 {}
T {sel28} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=sel27 dir=in}
L 4 -120 100 -100 100 {}
T {sel27} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=sel26 dir=in}
L 4 -120 120 -100 120 {}
T {sel26} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=sel25 dir=in}
L 4 -120 140 -100 140 {}
T {sel25} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=sel24 dir=in}
L 4 -120 160 -100 160 {}
T {sel24} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=sel23 dir=in}
L 4 -120 180 -100 180 {}
T {sel23} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=sel22 dir=in}
L 4 -120 200 -100 200 {}
T {sel22} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=sel21 dir=in}
L 4 -120 220 -100 220 {}
T {sel21} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=sel20 dir=in}
L 4 -120 240 -100 240 {}
T {sel20} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=sel19 dir=in}
L 4 -120 260 -100 260 {}
T {sel19} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=sel18 dir=in}
L 4 -120 280 -100 280 {}
T {sel18} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=sel17 dir=in}
L 4 -120 300 -100 300 {}
T {sel17} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=sel16 dir=in}
L 4 -120 320 -100 320 {}
T {sel16} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=sel15 dir=in}
L 4 -120 340 -100 340 {}
T {sel15} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=sel14 dir=in}
L 4 -120 360 -100 360 {}
T {sel14} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=sel13 dir=in}
L 4 -120 380 -100 380 {}
T {sel13} -95 374 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=sel12 dir=in}
L 4 -120 400 -100 400 {}
T {sel12} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=sel11 dir=in}
L 4 -120 420 -100 420 {}
T {sel11} -95 414 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=sel10 dir=in}
L 4 -120 440 -100 440 {}
T {sel10} -95 434 0 0 0.2 0.2 {}
B 5 -122.5 457.5 -117.5 462.5 {name=sel9 dir=in}
L 4 -120 460 -100 460 {}
T {sel9} -95 454 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=sel8 dir=in}
L 4 -120 480 -100 480 {}
T {sel8} -95 474 0 0 0.2 0.2 {}
B 5 -122.5 497.5 -117.5 502.5 {name=sel7 dir=in}
L 4 -120 500 -100 500 {}
T {sel7} -95 494 0 0 0.2 0.2 {}
B 5 -122.5 517.5 -117.5 522.5 {name=sel6 dir=in}
L 4 -120 520 -100 520 {}
T {sel6} -95 514 0 0 0.2 0.2 {}
B 5 -122.5 537.5 -117.5 542.5 {name=sel5 dir=in}
L 4 -120 540 -100 540 {}
T {sel5} -95 534 0 0 0.2 0.2 {}
B 5 -122.5 557.5 -117.5 562.5 {name=sel4 dir=in}
L 4 -120 560 -100 560 {}
T {sel4} -95 554 0 0 0.2 0.2 {}
B 5 -122.5 577.5 -117.5 582.5 {name=sel3 dir=in}
L 4 -120 580 -100 580 {}
T {sel3} -95 574 0 0 0.2 0.2 {}
B 5 -122.5 597.5 -117.5 602.5 {name=sel2 dir=in}
L 4 -120 600 -100 600 {}
T {sel2} -95 594 0 0 0.2 0.2 {}
B 5 -122.5 617.5 -117.5 622.5 {name=sel1 dir=in}
L 4 -120 620 -100 620 {}
T {sel1} -95 614 0 0 0.2 0.2 {}
B 5 -122.5 637.5 -117.5 642.5 {name=sel0 dir=in}
L 4 -120 640 -100 640 {}
T {sel0} -95 634 0 0 0.2 0.2 {}
B 5 -122.5 657.5 -117.5 662.5 {name=ib dir=in}
L 4 -120 660 -100 660 {}
T {ib} -95 654 0 0 0.2 0.2 {}
B 5 117.5 -702.5 122.5 -697.5 {name=pp dir=out}
L 4 100 -700 120 -700 {}
T {pp} 95 -706 0 1 0.2 0.2 {}
B 5 117.5 -682.5 122.5 -677.5 {name=pn dir=out}
L 4 100 -680 120 -680 {}
T {pn} 95 -686 0 1 0.2 0.2 {}
B 5 117.5 -662.5 122.5 -657.5 {name=avdd dir=inout}
L 4 100 -660 120 -660 {}
T {avdd} 95 -666 0 1 0.2 0.2 {}
B 5 117.5 -642.5 122.5 -637.5 {name=vss dir=inout}
L 4 100 -640 120 -640 {}
T {vss} 95 -646 0 1 0.2 0.2 {}
T {@symname} -40 -760 0 0 0.2 0.2 {}
T {@name} -40 -740 0 0 0.2 0.2 {}
