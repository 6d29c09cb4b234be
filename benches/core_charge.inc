* Test charge into PO and out of PON, 2 ps edges and 4 ps equivalent width. It
* is a measurement fixture, not part of the IP.
IPO VSS xdut.po PULSE(0 {charge/4p} {position} 2p 2p 2p 40n)
IPON xdut.pon VSS PULSE(0 {charge/4p} {position} 2p 2p 2p 40n)

* The SR latch starts in a known state, so the operating point is not metastable.
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}
