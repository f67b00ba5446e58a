* blandtail top level, connections only
.subckt blandtail VDD VSS EN FS B0 B1 B2 VTUNE IBIAS VAREF OUTP OUTN

* tank
xl TP TN VDD inductor
xcore VDD VSS TP TN CS VTUNE B0 B1 B2 VBK VAREF core
xtail VDD VSS CS VCTRL FS EN ITAIL B0 B1 B2 GIN NG tail
xmirror VSS GIN NG CS mirror

* amplitude loop, vdet on the inverting input so a large swing lowers vctrl
xdet VDD VSS TP TN VDET VB EN IDET detector
xrep VDD VSS VAREF VREP VB EN IREP replica
xota VDD VSS VREP VDET VCTRL VBP ota

* bias and output
xbias VDD VSS IBIAS EN FS VBP ITAIL IDET IREP IBUF VBK bias
xbuf VDD VSS TP TN OUTP OUTN IBUF buffer

* wires between blocks
xwtp TP VSS cparasitic c=15f
xwtn TN VSS cparasitic c=15f
xwcs CS VSS cparasitic c=20f
xwvc VCTRL VSS cparasitic c=10f
xwvd VDET VSS cparasitic c=5f
xwvr VREP VSS cparasitic c=5f
.ends blandtail
