* Two-port admittance of an sg13_hv switch at 2.4 GHz, per bias state (the
* design model's switch, design/rfnet.py). Gate through 20 kohm x (100 um / W)
* of resistance, as the cells give every switch about that much rhigh.
* Run by design/char_switch.py, which sets the corner's model section and the
* geometry: each width of quadsw and finebank in 5 um fingers, and ltrim's
* unit, 50 um of two 25 um fingers.
.param vg=3.3 vch=0 w=100u wf=5u
.param ng={w/wf}
V1 d 0 dc {vch} ac 1 portnum 1 z0 50
V2 s 0 dc {vch} ac 1 portnum 2 z0 50
Vg gg 0 {vg}
Rg gg g {20k*100u/w}
* junction areas of a finger pair
XM1 d g s 0 sg13_hv_nmos w={w} l=0.45u ng={ng} ad={wf*0.34u*ng/2} as={wf*0.34u*(ng/2+1)} pd={(wf+0.34u)*ng} ps={(wf+0.34u)*(ng+2)}
