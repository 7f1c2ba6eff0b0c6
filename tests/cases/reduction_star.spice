* Wiring node W__k joins W, W__b and W__c by 10, 20 and 40 ohm, with 7 fF to ground and 3.5 fF to X,
* and W, W__b and W__c are joined already by 35, 70 and 140 ohm
.subckt star W X
R1 W__k W 10
R2 W__k W__b 20
R3 W__k W__c 40
C1 W__k 0 7f
C2 W__k X 3.5f
C3 W X 1f
R4 W W__b 35
R5 W W__c 70
R6 W__b W__c 140
X0 W__b X cap_cmim l=8u w=8u
X1 W__c X cap_cmim l=10u w=10u
.ends star
