magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 0 1056 1056
<< mimcap >>
rect 28 988 1028 1028
rect 28 68 68 988
rect 988 68 1028 988
rect 28 28 1028 68
<< mimcapcontact >>
rect 68 68 988 988
<< metal4 >>
rect 28 988 1028 1028
rect 28 68 68 988
rect 988 68 1028 988
rect 28 28 1028 68
<< labels >>
rlabel metal4 28 28 1028 1028 0 TOP
port 1 nsew
rlabel metal3 0 0 1056 1056 0 BOT
port 2 nsew
<< end >>
