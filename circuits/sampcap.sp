* sampcap: 4 pF a side from 16 units of 250 fF, common centroid with a dummy ring
* typed out by circuits/make_sampcap.py, do not edit by hand
.subckt sampcap topp botp topn botn vss

* array, row by row, top plate on the OTA side
XCP00 topp botp cap_cmim w=12.9u l=12.9u
XCN01 topn botn cap_cmim w=12.9u l=12.9u
XCN02 topn botn cap_cmim w=12.9u l=12.9u
XCP03 topp botp cap_cmim w=12.9u l=12.9u
XCP04 topp botp cap_cmim w=12.9u l=12.9u
XCN05 topn botn cap_cmim w=12.9u l=12.9u
XCN06 topn botn cap_cmim w=12.9u l=12.9u
XCP07 topp botp cap_cmim w=12.9u l=12.9u
XCN10 topn botn cap_cmim w=12.9u l=12.9u
XCP11 topp botp cap_cmim w=12.9u l=12.9u
XCP12 topp botp cap_cmim w=12.9u l=12.9u
XCN13 topn botn cap_cmim w=12.9u l=12.9u
XCN14 topn botn cap_cmim w=12.9u l=12.9u
XCP15 topp botp cap_cmim w=12.9u l=12.9u
XCP16 topp botp cap_cmim w=12.9u l=12.9u
XCN17 topn botn cap_cmim w=12.9u l=12.9u
XCP20 topp botp cap_cmim w=12.9u l=12.9u
XCN21 topn botn cap_cmim w=12.9u l=12.9u
XCN22 topn botn cap_cmim w=12.9u l=12.9u
XCP23 topp botp cap_cmim w=12.9u l=12.9u
XCP24 topp botp cap_cmim w=12.9u l=12.9u
XCN25 topn botn cap_cmim w=12.9u l=12.9u
XCN26 topn botn cap_cmim w=12.9u l=12.9u
XCP27 topp botp cap_cmim w=12.9u l=12.9u
XCN30 topn botn cap_cmim w=12.9u l=12.9u
XCP31 topp botp cap_cmim w=12.9u l=12.9u
XCP32 topp botp cap_cmim w=12.9u l=12.9u
XCN33 topn botn cap_cmim w=12.9u l=12.9u
XCN34 topn botn cap_cmim w=12.9u l=12.9u
XCP35 topp botp cap_cmim w=12.9u l=12.9u
XCP36 topp botp cap_cmim w=12.9u l=12.9u
XCN37 topn botn cap_cmim w=12.9u l=12.9u

* dummy ring, both plates on vss
XCD0 vss vss cap_cmim w=12.9u l=12.9u
XCD1 vss vss cap_cmim w=12.9u l=12.9u
XCD2 vss vss cap_cmim w=12.9u l=12.9u
XCD3 vss vss cap_cmim w=12.9u l=12.9u
XCD4 vss vss cap_cmim w=12.9u l=12.9u
XCD5 vss vss cap_cmim w=12.9u l=12.9u
XCD6 vss vss cap_cmim w=12.9u l=12.9u
XCD7 vss vss cap_cmim w=12.9u l=12.9u
XCD8 vss vss cap_cmim w=12.9u l=12.9u
XCD9 vss vss cap_cmim w=12.9u l=12.9u
XCD10 vss vss cap_cmim w=12.9u l=12.9u
XCD11 vss vss cap_cmim w=12.9u l=12.9u
XCD12 vss vss cap_cmim w=12.9u l=12.9u
XCD13 vss vss cap_cmim w=12.9u l=12.9u
XCD14 vss vss cap_cmim w=12.9u l=12.9u
XCD15 vss vss cap_cmim w=12.9u l=12.9u
XCD16 vss vss cap_cmim w=12.9u l=12.9u
XCD17 vss vss cap_cmim w=12.9u l=12.9u
XCD18 vss vss cap_cmim w=12.9u l=12.9u
XCD19 vss vss cap_cmim w=12.9u l=12.9u
XCD20 vss vss cap_cmim w=12.9u l=12.9u
XCD21 vss vss cap_cmim w=12.9u l=12.9u
XCD22 vss vss cap_cmim w=12.9u l=12.9u
XCD23 vss vss cap_cmim w=12.9u l=12.9u
XCD24 vss vss cap_cmim w=12.9u l=12.9u
XCD25 vss vss cap_cmim w=12.9u l=12.9u
XCD26 vss vss cap_cmim w=12.9u l=12.9u
XCD27 vss vss cap_cmim w=12.9u l=12.9u

* estimated plate parasitics, lost once the array is drawn
* The kit's MIM model leaves them to extraction. Bottom plate over substrate is about
* 0.01 fF/um2 over the 2700 um2 of each side, the top plate and its strap a third of that.
XWBP botp vss cparasitic c=27f
XWBN botn vss cparasitic c=27f
XWTP topp vss cparasitic c=9f
XWTN topn vss cparasitic c=9f
.ends sampcap
