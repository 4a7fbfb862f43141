* CODE PINS
* code 0 on both DACs, each pin held low through 1 kOhm
RPS dacp_sign 0 1k
RPC3 dacp_c3 0 1k
RPC2 dacp_c2 0 1k
RPC1 dacp_c1 0 1k
RPC0 dacp_c0 0 1k
RPF4 dacp_f4 0 1k
RPF3 dacp_f3 0 1k
RPF2 dacp_f2 0 1k
RPF1 dacp_f1 0 1k
RPF0 dacp_f0 0 1k
RNS dacn_sign 0 1k
RNC3 dacn_c3 0 1k
RNC2 dacn_c2 0 1k
RNC1 dacn_c1 0 1k
RNC0 dacn_c0 0 1k
RNF4 dacn_f4 0 1k
RNF3 dacn_f3 0 1k
RNF2 dacn_f2 0 1k
RNF1 dacn_f1 0 1k
RNF0 dacn_f0 0 1k

* TRIM PIN
* low in use, through 1 kOhm
RTRIM trim 0 1k
