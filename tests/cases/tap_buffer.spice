* Three-stage buffer with trim legs on its first two stages
.subckt tapbuf vdd vss in out t
Nnot t_b t vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)}
Npnot t_b t vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)}
Nn1 s1 in vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)}
Np1 s1 in vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)}
Nleg s1 t_b leg vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)}
Nlegdrive leg in vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)}
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)}
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)}
Nleg2 s2 t_b leg2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)}
Nleg2drive leg2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)}
Nn3 out s2 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)}
Np3 out s2 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)}
Cw1 s1 vss {cwire}
Cw2 leg vss {cwire}
Cw3 s2 vss {cwire}
Cw4 out vss {cwire}
Cw5 leg2 vss {cwire}
.ends
