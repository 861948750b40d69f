* ADDRESS PINS
* static from vdd, set by the deck's addr and tol parameters (addr in decimal); a deck without an
* address sets 0, which is never legal, so match stays low
vaddr0 addr0 0 {vdd*(floor(addr/1) - 2*floor(addr/2))}
vaddr1 addr1 0 {vdd*(floor(addr/2) - 2*floor(addr/4))}
vaddr2 addr2 0 {vdd*(floor(addr/4) - 2*floor(addr/8))}
vaddr3 addr3 0 {vdd*(floor(addr/8) - 2*floor(addr/16))}
vaddr4 addr4 0 {vdd*(floor(addr/16) - 2*floor(addr/32))}
vaddr5 addr5 0 {vdd*(floor(addr/32) - 2*floor(addr/64))}
vaddr6 addr6 0 {vdd*(floor(addr/64) - 2*floor(addr/128))}
vaddr7 addr7 0 {vdd*(floor(addr/128) - 2*floor(addr/256))}
vaddr8 addr8 0 {vdd*(floor(addr/256) - 2*floor(addr/512))}
vaddr9 addr9 0 {vdd*(floor(addr/512) - 2*floor(addr/1024))}
vaddr10 addr10 0 {vdd*(floor(addr/1024) - 2*floor(addr/2048))}
vaddr11 addr11 0 {vdd*(floor(addr/2048) - 2*floor(addr/4096))}
vaddr12 addr12 0 {vdd*(floor(addr/4096) - 2*floor(addr/8192))}
vaddr13 addr13 0 {vdd*(floor(addr/8192) - 2*floor(addr/16384))}
vaddr14 addr14 0 {vdd*(floor(addr/16384) - 2*floor(addr/32768))}
vaddr15 addr15 0 {vdd*(floor(addr/32768) - 2*floor(addr/65536))}
vtol0 tol0 0 {vdd*(floor(tol/1) - 2*floor(tol/2))}
vtol1 tol1 0 {vdd*(floor(tol/2) - 2*floor(tol/4))}
