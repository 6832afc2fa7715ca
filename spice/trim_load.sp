* Five-bit switched gate load on one ring node
.subckt trim_load node t0 t1 t2 t3 t4 vss

* Gate loads on the node. A bit low lets a channel form under the node, so it adds
* load, and a bit high takes it away. The bits are binary in fin count and have
* no inner net, so qa + qb = 30 gives the same total load at every code.
* The long channel gives several times more switched load per fin than 20n does.
Nload0 t0 node t0 vss nmos_lvt l=80n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nload1 t1 node t1 vss nmos_lvt l=80n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nload2 t2 node t2 vss nmos_lvt l=80n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}
Nload3 t3 node t3 vss nmos_lvt l=80n nfin=64 asej={64*ajunc} adej={64*ajunc} psej={64*pjunc} pdej={64*pjunc}
Nload4 t4 node t4 vss nmos_lvt l=80n nfin=128 asej={128*ajunc} adej={128*ajunc} psej={128*pjunc} pdej={128*pjunc}

.ends trim_load
