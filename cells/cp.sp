* Charge pump
.subckt cp vdd vss up upb dn dnb vbn preset presetb vmid cpout c2

* pmos source bias
Nnbias pbias vbn vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ one unit, 10 uA
Npbias pbias pbias vdd vdd pmos_lvt l=40n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ diode for the pmos mirrors, low density for a low vsd

* current sources
* Icp moves in steps of 10 uA with one unit per mirror: 6 fins on Npsource, 2 on Nnsource.
* Two units set Icp x Kvco to the filter's design point at the ring's typical gain of 2.1 GHz/V.
Npsource psrc pbias vdd vdd pmos_lvt l=40n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ 2 units of 6 fins, 20 uA
Nnsource nsrc vbn vss vss nmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ 2 units, 20 uA

* steering switches
Npup psrc upb cpout vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ keeps the source in saturation at 30 uA
Npidle psrc up idle vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ matches Npup
Nndown nsrc dn cpout vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ keeps the source in saturation at 30 uA
Nnidle nsrc dnb idle vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ matches Nndown

* half-size dummies
Npdummyout cpout up cpout vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ half of Npup
Nndummyout cpout dnb cpout vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ half of Nndown
Npdummyidle idle upb idle vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ half of Npidle
Nndummyidle idle dn idle vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ half of Nnidle

* idle follower, nmos half
* The nmos pair covers the top of the cpout range and the pmos pair the bottom,
* with both outputs on idle, because neither pair alone reaches 0.25 to 0.55 V at 0.665 V.
Nntailn tailn vbn vss vss nmos_lvt l=40n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ 4 units, 40 uA, carries a whole pump current on idle
Nninplus mirrorp cpout tailn vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ low current density for a low vgs
Nninminus idle idle tailn vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ matches Nninplus
Nploaddiode mirrorp mirrorp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ mirror load
Npload idle mirrorp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ matches Nploaddiode

* idle follower, pmos half
Nptailp tailp pbias vdd vdd pmos_lvt l=40n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ 2 units, 20 uA
Npinplus mirrorn cpout tailp vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ low current density for a low vsg
Npinminus idle idle tailp vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ matches Npinplus
Nnloaddiode mirrorn mirrorn vss vss nmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ mirror load
Nnload idle mirrorn vss vss nmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ matches Nnloaddiode

* preset buffer enable
Nnenable bufbias preset vbn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ passes the gate voltage only
Nndisable bufbias presetb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ turns the tail off
Npdisable bufmirror preset vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ turns the mirror off

* preset buffer
Nnbuftail buftail bufbias vss vss nmos_lvt l=40n nfin=48 delvtrand={agauss(0,vtsigma,1)} $ 24 units, 240 uA, leaves 100 uA at ss with little vds
Nnbufplus bufmirror vmid buftail vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtsigma,1)} $ low vgs, so the tail keeps some vds at vmid 0.4 V
Nnbufminus bufout bufout buftail vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtsigma,1)} $ matches Nnbufplus
Npbufdiode bufmirror bufmirror vdd vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtsigma,1)} $ sources the whole tail into bufout
Npbufload bufout bufmirror vdd vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtsigma,1)} $ matches Npbufdiode

* preset switches
Nnpresetc1 cpout preset bufout vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ about 1 kOhm with the pmos half
Nppresetc1 cpout presetb bufout vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ conducts near vdd
Nnpresetc2 c2 preset bufout vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ C2 settles through this pair
Nppresetc2 c2 presetb bufout vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ conducts near vdd

* idle keeper
* When preset is low, bufout is held at idle, which the follower keeps at the cpout
* voltage, so the open preset switches see almost no drain-source voltage and the
* leakage of the disabled buffer goes into idle instead of the filter.
Nnkeeper bufout presetb idle vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ carries only leakage

* wire load
Cw1 pbias vss {cwire}
Cw2 psrc vss {cwire}
Cw3 nsrc vss {cwire}
Cw4 idle vss {cwire}
Cw5 tailn vss {cwire}
Cw6 mirrorp vss {cwire}
Cw7 tailp vss {cwire}
Cw8 mirrorn vss {cwire}
Cw9 bufbias vss {cwire}
Cw10 buftail vss {cwire}
Cw11 bufmirror vss {cwire}
Cw12 bufout vss {cwire}
.ends cp
