* Kahlift bottom-plate phase generator

.subckt phase_gen VIN VSS CKH ENAH ENBH BOTA BOTB

* Buffer the clock
XIB1P CKB CKH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small load on the level shifter
XIB1N CKB CKH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the PMOS for equal edges
XIB2P CK CKB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as IB1
XIB2N CK CKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as IB1

* Make non-overlapping phases
* PH1 pulls BOTA down and BOTB up, PH2 the reverse. Each phase rises only after
* the other has fallen and passed its delay pair, so the pull-up and pull-down
* of each driver are never on together while both plates switch at once.
XNO1PA NO1M CK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, 3x the pull-down
XNO1PL PH1 FB2 NO1M VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ late input next to the output
XNO1NA PH1 CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of about 4
XNO1NL PH1 FB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as NO1NA
XNO2PA NO2M CKB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as NO1
XNO2PL PH2 FB1 NO2M VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as NO1
XNO2NA PH2 CKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as NO1
XNO2NL PH2 FB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as NO1
XDL1AP FB1X PH1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=2 for about 1.2 ns of dead time
XDL1AN FB1X PH1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the PMOS, L=2
XDL1BP FB1 FB1X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as DL1A
XDL1BN FB1 FB1X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as DL1A
XDL2AP FB2X PH2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as DL1A
XDL2AN FB2X PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as DL1A
XDL2BP FB2 FB2X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as DL1A
XDL2BN FB2 FB2X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as DL1A

* Drive bottom plate A
* The pull-down path has four stages and the pull-up path three. Their sizes
* are set so that the BOTA rising and BOTB falling edges cross together.
XGDAPA DNA1 PH1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ light load on the phase
XGDAPE DNA1 ENAH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDAPA
XGDANA DNA1 PH1 GDAM VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, equal to the PMOS
XGDANE GDAM ENAH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDANA
XDNA2P DNA2 DNA1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first taper step
XDNA2N DNA2 DNA1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ P/N 2.5 for equal edges
XDNA3P DNA3 DNA2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ taper of 2.5
XDNA3N DNA3 DNA2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P/N 2.5
XDNA4P_1 NA DNA3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ drives the 60 um pull-down gate
XDNA4P_2 NA DNA3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XDNA4N NA DNA3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P/N 2.5
XGUAPA UPA1 PH2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XGUAPE UPA1 ENAH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XGUANA UPA1 PH2 GUAM VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XGUANE GUAM ENAH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XUPA2P UPA2 UPA1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one stage fewer, fan-out 4 to match DNA
XUPA2N UPA2 UPA1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ P/N 2.7
XUPA3P_1 PA UPA2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the 160 um pull-up gate
XUPA3P_2 PA UPA2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUPA3N PA UPA2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ P/N 2.7
XDRVAP_1 BOTA PA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 45 ohm, edge of 3 ns into 25 pF
XDRVAP_2 BOTA PA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVAP_3 BOTA PA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVAP_4 BOTA PA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVAP_5 BOTA PA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVAP_6 BOTA PA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVAP_7 BOTA PA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVAP_8 BOTA PA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVAN_1 BOTA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 40 ohm, matched to DRVAP
XDRVAN_2 BOTA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVAN_3 BOTA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Drive bottom plate B
XGDBPA DNB1 PH2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XGDBPE DNB1 ENBH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XGDBNA DNB1 PH2 GDBM VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XGDBNE GDBM ENBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XDNB2P DNB2 DNB1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as DNA2
XDNB2N DNB2 DNB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as DNA2
XDNB3P DNB3 DNB2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as DNA3
XDNB3N DNB3 DNB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as DNA3
XDNB4P_1 NB DNB3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same as DNA4
XDNB4P_2 NB DNB3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XDNB4N NB DNB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as DNA4
XGUBPA UPB1 PH1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XGUBPE UPB1 ENBH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XGUBNA UPB1 PH1 GUBM VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XGUBNE GUBM ENBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as GDA
XUPB2P UPB2 UPB1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as UPA2
XUPB2N UPB2 UPB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as UPA2
XUPB3P_1 PB UPB2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as UPA3
XUPB3P_2 PB UPB2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUPB3N PB UPB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as UPA3
XDRVBP_1 BOTB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as DRVAP
XDRVBP_2 BOTB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVBP_3 BOTB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVBP_4 BOTB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVBP_5 BOTB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVBP_6 BOTB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVBP_7 BOTB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVBP_8 BOTB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVBN_1 BOTB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as DRVAN
XDRVBN_2 BOTB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDRVBN_3 BOTB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends phase_gen
