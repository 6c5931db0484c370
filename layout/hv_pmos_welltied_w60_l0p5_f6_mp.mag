magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2242 3105 2242 3124
rect -2682 -3143 2682 3105
<< nwell >>
rect -682 -1143 682 1105
<< hvpmos >>
rect -490 -1019 -390 981
rect -314 -1019 -214 981
rect -138 -1019 -38 981
rect 38 -1019 138 981
rect 214 -1019 314 981
rect 390 -1019 490 981
<< hvpdiff >>
rect -558 967 -490 981
rect -558 -1005 -544 967
rect -512 -1005 -490 967
rect -558 -1019 -490 -1005
rect -390 967 -314 981
rect -390 -1005 -368 967
rect -336 -1005 -314 967
rect -390 -1019 -314 -1005
rect -214 967 -138 981
rect -214 -1005 -192 967
rect -160 -1005 -138 967
rect -214 -1019 -138 -1005
rect -38 967 38 981
rect -38 -1005 -16 967
rect 16 -1005 38 967
rect -38 -1019 38 -1005
rect 138 967 214 981
rect 138 -1005 160 967
rect 192 -1005 214 967
rect 138 -1019 214 -1005
rect 314 967 390 981
rect 314 -1005 336 967
rect 368 -1005 390 967
rect 314 -1019 390 -1005
rect 490 967 558 981
rect 490 -1005 512 967
rect 544 -1005 558 967
rect 490 -1019 558 -1005
<< hvpdiffc >>
rect -544 -1005 -512 967
rect -368 -1005 -336 967
rect -192 -1005 -160 967
rect -16 -1005 16 967
rect 160 -1005 192 967
rect 336 -1005 368 967
rect 512 -1005 544 967
<< poly >>
rect -490 1041 -390 1055
rect -490 1009 -476 1041
rect -404 1009 -390 1041
rect -490 981 -390 1009
rect -314 1041 -214 1055
rect -314 1009 -300 1041
rect -228 1009 -214 1041
rect -314 981 -214 1009
rect -138 1041 -38 1055
rect -138 1009 -124 1041
rect -52 1009 -38 1041
rect -138 981 -38 1009
rect 38 1041 138 1055
rect 38 1009 52 1041
rect 124 1009 138 1041
rect 38 981 138 1009
rect 214 1041 314 1055
rect 214 1009 228 1041
rect 300 1009 314 1041
rect 214 981 314 1009
rect 390 1041 490 1055
rect 390 1009 404 1041
rect 476 1009 490 1041
rect 390 981 490 1009
rect -490 -1055 -390 -1019
rect -314 -1055 -214 -1019
rect -138 -1055 -38 -1019
rect 38 -1055 138 -1019
rect 214 -1055 314 -1019
rect 390 -1055 490 -1019
<< polycont >>
rect -476 1009 -404 1041
rect -300 1009 -228 1041
rect -124 1009 -52 1041
rect 52 1009 124 1041
rect 228 1009 300 1041
rect 404 1009 476 1041
<< metal1 >>
rect -486 1009 -476 1041
rect -404 1009 -394 1041
rect -310 1009 -300 1041
rect -228 1009 -218 1041
rect -134 1009 -124 1041
rect -52 1009 -42 1041
rect 42 1009 52 1041
rect 124 1009 134 1041
rect 218 1009 228 1041
rect 300 1009 310 1041
rect 394 1009 404 1041
rect 476 1009 486 1041
rect -554 -1005 -544 967
rect -512 -1005 -502 967
rect -378 -1005 -368 967
rect -336 -1005 -326 967
rect -202 -1005 -192 967
rect -160 -1005 -150 967
rect -26 -1005 -16 967
rect 16 -1005 26 967
rect 150 -1005 160 967
rect 192 -1005 202 967
rect 326 -1005 336 967
rect 368 -1005 378 967
rect 502 -1005 512 967
rect 544 -1005 554 967
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>
