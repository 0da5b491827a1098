* =============================================================================
* threshold_events.spice    event shapes of the threshold search
* =============================================================================
* Written by tools/threshold_events.py; edit that script, not this file.
* Pass k: events at 2 and 14 us after k * 5000 us, 14 passes.
Vslo shape_lo 0 pwl(0 0
+ 2.000u 0 2.005u 1 2.020u 1 2.025u 0 2.200u 0 2.300u 0 2.400u 0 2.500u 0 2.600u 0 2.700u 0
+ 2.800u 0 2.900u 0 3.000u 0 3.100u 0 3.200u 0 3.300u 0 3.400u 0 3.500u 0 3.600u 0 3.700u 0
+ 3.950u 0 4.200u 0 4.450u 0 4.700u 0 4.950u 0 5.200u 0 5.450u 0 5.700u 0 5.950u 0 6.200u 0
+ 6.450u 0 6.700u 0 6.950u 0 7.200u 0 7.450u 0 7.700u 0 7.950u 0 5002.000u 0 5002.005u 1 5002.020u 1
+ 5002.025u 0 5002.200u 0 5002.300u 0 5002.400u 0 5002.500u 0 5002.600u 0 5002.700u 0 5002.800u 0 5002.900u 0 5003.000u 0
+ 5003.100u 0 5003.200u 0 5003.300u 0 5003.400u 0 5003.500u 0 5003.600u 0 5003.700u 0 5003.950u 0 5004.200u 0 5004.450u 0
+ 5004.700u 0 5004.950u 0 5005.200u 0 5005.450u 0 5005.700u 0 5005.950u 0 5006.200u 0 5006.450u 0 5006.700u 0 5006.950u 0
+ 5007.200u 0 5007.450u 0 5007.700u 0 5007.950u 0 10002.000u 0 10002.005u 1 10002.020u 1 10002.025u 0 10002.200u 0 10002.300u 0
+ 10002.400u 0 10002.500u 0 10002.600u 0 10002.700u 0 10002.800u 0 10002.900u 0 10003.000u 0 10003.100u 0 10003.200u 0 10003.300u 0
+ 10003.400u 0 10003.500u 0 10003.600u 0 10003.700u 0 10003.950u 0 10004.200u 0 10004.450u 0 10004.700u 0 10004.950u 0 10005.200u 0
+ 10005.450u 0 10005.700u 0 10005.950u 0 10006.200u 0 10006.450u 0 10006.700u 0 10006.950u 0 10007.200u 0 10007.450u 0 10007.700u 0
+ 10007.950u 0 15002.000u 0 15002.005u 1 15002.020u 1 15002.025u 0 15002.200u 0 15002.300u 0 15002.400u 0 15002.500u 0 15002.600u 0
+ 15002.700u 0 15002.800u 0 15002.900u 0 15003.000u 0 15003.100u 0 15003.200u 0 15003.300u 0 15003.400u 0 15003.500u 0 15003.600u 0
+ 15003.700u 0 15003.950u 0 15004.200u 0 15004.450u 0 15004.700u 0 15004.950u 0 15005.200u 0 15005.450u 0 15005.700u 0 15005.950u 0
+ 15006.200u 0 15006.450u 0 15006.700u 0 15006.950u 0 15007.200u 0 15007.450u 0 15007.700u 0 15007.950u 0 20002.000u 0 20002.005u 1
+ 20002.020u 1 20002.025u 0 20002.200u 0 20002.300u 0 20002.400u 0 20002.500u 0 20002.600u 0 20002.700u 0 20002.800u 0 20002.900u 0
+ 20003.000u 0 20003.100u 0 20003.200u 0 20003.300u 0 20003.400u 0 20003.500u 0 20003.600u 0 20003.700u 0 20003.950u 0 20004.200u 0
+ 20004.450u 0 20004.700u 0 20004.950u 0 20005.200u 0 20005.450u 0 20005.700u 0 20005.950u 0 20006.200u 0 20006.450u 0 20006.700u 0
+ 20006.950u 0 20007.200u 0 20007.450u 0 20007.700u 0 20007.950u 0 25002.000u 0 25002.005u 1 25002.020u 1 25002.025u 0 25002.200u 0
+ 25002.300u 0 25002.400u 0 25002.500u 0 25002.600u 0 25002.700u 0 25002.800u 0 25002.900u 0 25003.000u 0 25003.100u 0 25003.200u 0
+ 25003.300u 0 25003.400u 0 25003.500u 0 25003.600u 0 25003.700u 0 25003.950u 0 25004.200u 0 25004.450u 0 25004.700u 0 25004.950u 0
+ 25005.200u 0 25005.450u 0 25005.700u 0 25005.950u 0 25006.200u 0 25006.450u 0 25006.700u 0 25006.950u 0 25007.200u 0 25007.450u 0
+ 25007.700u 0 25007.950u 0 30002.000u 0 30002.005u 1 30002.020u 1 30002.025u 0 30002.200u 0 30002.300u 0 30002.400u 0 30002.500u 0
+ 30002.600u 0 30002.700u 0 30002.800u 0 30002.900u 0 30003.000u 0 30003.100u 0 30003.200u 0 30003.300u 0 30003.400u 0 30003.500u 0
+ 30003.600u 0 30003.700u 0 30003.950u 0 30004.200u 0 30004.450u 0 30004.700u 0 30004.950u 0 30005.200u 0 30005.450u 0 30005.700u 0
+ 30005.950u 0 30006.200u 0 30006.450u 0 30006.700u 0 30006.950u 0 30007.200u 0 30007.450u 0 30007.700u 0 30007.950u 0 35002.000u 0
+ 35002.005u 1 35002.020u 1 35002.025u 0 35002.200u 0 35002.300u 0 35002.400u 0 35002.500u 0 35002.600u 0 35002.700u 0 35002.800u 0
+ 35002.900u 0 35003.000u 0 35003.100u 0 35003.200u 0 35003.300u 0 35003.400u 0 35003.500u 0 35003.600u 0 35003.700u 0 35003.950u 0
+ 35004.200u 0 35004.450u 0 35004.700u 0 35004.950u 0 35005.200u 0 35005.450u 0 35005.700u 0 35005.950u 0 35006.200u 0 35006.450u 0
+ 35006.700u 0 35006.950u 0 35007.200u 0 35007.450u 0 35007.700u 0 35007.950u 0 40002.000u 0 40002.005u 1 40002.020u 1 40002.025u 0
+ 40002.200u 0 40002.300u 0 40002.400u 0 40002.500u 0 40002.600u 0 40002.700u 0 40002.800u 0 40002.900u 0 40003.000u 0 40003.100u 0
+ 40003.200u 0 40003.300u 0 40003.400u 0 40003.500u 0 40003.600u 0 40003.700u 0 40003.950u 0 40004.200u 0 40004.450u 0 40004.700u 0
+ 40004.950u 0 40005.200u 0 40005.450u 0 40005.700u 0 40005.950u 0 40006.200u 0 40006.450u 0 40006.700u 0 40006.950u 0 40007.200u 0
+ 40007.450u 0 40007.700u 0 40007.950u 0 45002.000u 0 45002.005u 1 45002.020u 1 45002.025u 0 45002.200u 0 45002.300u 0 45002.400u 0
+ 45002.500u 0 45002.600u 0 45002.700u 0 45002.800u 0 45002.900u 0 45003.000u 0 45003.100u 0 45003.200u 0 45003.300u 0 45003.400u 0
+ 45003.500u 0 45003.600u 0 45003.700u 0 45003.950u 0 45004.200u 0 45004.450u 0 45004.700u 0 45004.950u 0 45005.200u 0 45005.450u 0
+ 45005.700u 0 45005.950u 0 45006.200u 0 45006.450u 0 45006.700u 0 45006.950u 0 45007.200u 0 45007.450u 0 45007.700u 0 45007.950u 0
+ 50002.000u 0 50002.005u 1 50002.020u 1 50002.025u 0 50002.200u 0 50002.300u 0 50002.400u 0 50002.500u 0 50002.600u 0 50002.700u 0
+ 50002.800u 0 50002.900u 0 50003.000u 0 50003.100u 0 50003.200u 0 50003.300u 0 50003.400u 0 50003.500u 0 50003.600u 0 50003.700u 0
+ 50003.950u 0 50004.200u 0 50004.450u 0 50004.700u 0 50004.950u 0 50005.200u 0 50005.450u 0 50005.700u 0 50005.950u 0 50006.200u 0
+ 50006.450u 0 50006.700u 0 50006.950u 0 50007.200u 0 50007.450u 0 50007.700u 0 50007.950u 0 55002.000u 0 55002.005u 1 55002.020u 1
+ 55002.025u 0 55002.200u 0 55002.300u 0 55002.400u 0 55002.500u 0 55002.600u 0 55002.700u 0 55002.800u 0 55002.900u 0 55003.000u 0
+ 55003.100u 0 55003.200u 0 55003.300u 0 55003.400u 0 55003.500u 0 55003.600u 0 55003.700u 0 55003.950u 0 55004.200u 0 55004.450u 0
+ 55004.700u 0 55004.950u 0 55005.200u 0 55005.450u 0 55005.700u 0 55005.950u 0 55006.200u 0 55006.450u 0 55006.700u 0 55006.950u 0
+ 55007.200u 0 55007.450u 0 55007.700u 0 55007.950u 0 60002.000u 0 60002.005u 1 60002.020u 1 60002.025u 0 60002.200u 0 60002.300u 0
+ 60002.400u 0 60002.500u 0 60002.600u 0 60002.700u 0 60002.800u 0 60002.900u 0 60003.000u 0 60003.100u 0 60003.200u 0 60003.300u 0
+ 60003.400u 0 60003.500u 0 60003.600u 0 60003.700u 0 60003.950u 0 60004.200u 0 60004.450u 0 60004.700u 0 60004.950u 0 60005.200u 0
+ 60005.450u 0 60005.700u 0 60005.950u 0 60006.200u 0 60006.450u 0 60006.700u 0 60006.950u 0 60007.200u 0 60007.450u 0 60007.700u 0
+ 60007.950u 0 65002.000u 0 65002.005u 1 65002.020u 1 65002.025u 0 65002.200u 0 65002.300u 0 65002.400u 0 65002.500u 0 65002.600u 0
+ 65002.700u 0 65002.800u 0 65002.900u 0 65003.000u 0 65003.100u 0 65003.200u 0 65003.300u 0 65003.400u 0 65003.500u 0 65003.600u 0
+ 65003.700u 0 65003.950u 0 65004.200u 0 65004.450u 0 65004.700u 0 65004.950u 0 65005.200u 0 65005.450u 0 65005.700u 0 65005.950u 0
+ 65006.200u 0 65006.450u 0 65006.700u 0 65006.950u 0 65007.200u 0 65007.450u 0 65007.700u 0 65007.950u 0)
Vshi shape_hi 0 pwl(0 0
+ 14.000u 0 14.005u 1 14.020u 1 14.025u 0 14.200u 0 14.300u 0 14.400u 0 14.500u 0 14.600u 0 14.700u 0
+ 14.800u 0 14.900u 0 15.000u 0 15.100u 0 15.200u 0 15.300u 0 15.400u 0 15.500u 0 15.600u 0 15.700u 0
+ 15.950u 0 16.200u 0 16.450u 0 16.700u 0 16.950u 0 17.200u 0 17.450u 0 17.700u 0 17.950u 0 18.200u 0
+ 18.450u 0 18.700u 0 18.950u 0 19.200u 0 19.450u 0 19.700u 0 19.950u 0 5014.000u 0 5014.005u 1 5014.020u 1
+ 5014.025u 0 5014.200u 0 5014.300u 0 5014.400u 0 5014.500u 0 5014.600u 0 5014.700u 0 5014.800u 0 5014.900u 0 5015.000u 0
+ 5015.100u 0 5015.200u 0 5015.300u 0 5015.400u 0 5015.500u 0 5015.600u 0 5015.700u 0 5015.950u 0 5016.200u 0 5016.450u 0
+ 5016.700u 0 5016.950u 0 5017.200u 0 5017.450u 0 5017.700u 0 5017.950u 0 5018.200u 0 5018.450u 0 5018.700u 0 5018.950u 0
+ 5019.200u 0 5019.450u 0 5019.700u 0 5019.950u 0 10014.000u 0 10014.005u 1 10014.020u 1 10014.025u 0 10014.200u 0 10014.300u 0
+ 10014.400u 0 10014.500u 0 10014.600u 0 10014.700u 0 10014.800u 0 10014.900u 0 10015.000u 0 10015.100u 0 10015.200u 0 10015.300u 0
+ 10015.400u 0 10015.500u 0 10015.600u 0 10015.700u 0 10015.950u 0 10016.200u 0 10016.450u 0 10016.700u 0 10016.950u 0 10017.200u 0
+ 10017.450u 0 10017.700u 0 10017.950u 0 10018.200u 0 10018.450u 0 10018.700u 0 10018.950u 0 10019.200u 0 10019.450u 0 10019.700u 0
+ 10019.950u 0 15014.000u 0 15014.005u 1 15014.020u 1 15014.025u 0 15014.200u 0 15014.300u 0 15014.400u 0 15014.500u 0 15014.600u 0
+ 15014.700u 0 15014.800u 0 15014.900u 0 15015.000u 0 15015.100u 0 15015.200u 0 15015.300u 0 15015.400u 0 15015.500u 0 15015.600u 0
+ 15015.700u 0 15015.950u 0 15016.200u 0 15016.450u 0 15016.700u 0 15016.950u 0 15017.200u 0 15017.450u 0 15017.700u 0 15017.950u 0
+ 15018.200u 0 15018.450u 0 15018.700u 0 15018.950u 0 15019.200u 0 15019.450u 0 15019.700u 0 15019.950u 0 20014.000u 0 20014.005u 1
+ 20014.020u 1 20014.025u 0 20014.200u 0 20014.300u 0 20014.400u 0 20014.500u 0 20014.600u 0 20014.700u 0 20014.800u 0 20014.900u 0
+ 20015.000u 0 20015.100u 0 20015.200u 0 20015.300u 0 20015.400u 0 20015.500u 0 20015.600u 0 20015.700u 0 20015.950u 0 20016.200u 0
+ 20016.450u 0 20016.700u 0 20016.950u 0 20017.200u 0 20017.450u 0 20017.700u 0 20017.950u 0 20018.200u 0 20018.450u 0 20018.700u 0
+ 20018.950u 0 20019.200u 0 20019.450u 0 20019.700u 0 20019.950u 0 25014.000u 0 25014.005u 1 25014.020u 1 25014.025u 0 25014.200u 0
+ 25014.300u 0 25014.400u 0 25014.500u 0 25014.600u 0 25014.700u 0 25014.800u 0 25014.900u 0 25015.000u 0 25015.100u 0 25015.200u 0
+ 25015.300u 0 25015.400u 0 25015.500u 0 25015.600u 0 25015.700u 0 25015.950u 0 25016.200u 0 25016.450u 0 25016.700u 0 25016.950u 0
+ 25017.200u 0 25017.450u 0 25017.700u 0 25017.950u 0 25018.200u 0 25018.450u 0 25018.700u 0 25018.950u 0 25019.200u 0 25019.450u 0
+ 25019.700u 0 25019.950u 0 30014.000u 0 30014.005u 1 30014.020u 1 30014.025u 0 30014.200u 0 30014.300u 0 30014.400u 0 30014.500u 0
+ 30014.600u 0 30014.700u 0 30014.800u 0 30014.900u 0 30015.000u 0 30015.100u 0 30015.200u 0 30015.300u 0 30015.400u 0 30015.500u 0
+ 30015.600u 0 30015.700u 0 30015.950u 0 30016.200u 0 30016.450u 0 30016.700u 0 30016.950u 0 30017.200u 0 30017.450u 0 30017.700u 0
+ 30017.950u 0 30018.200u 0 30018.450u 0 30018.700u 0 30018.950u 0 30019.200u 0 30019.450u 0 30019.700u 0 30019.950u 0 35014.000u 0
+ 35014.005u 1 35014.020u 1 35014.025u 0 35014.200u 0 35014.300u 0 35014.400u 0 35014.500u 0 35014.600u 0 35014.700u 0 35014.800u 0
+ 35014.900u 0 35015.000u 0 35015.100u 0 35015.200u 0 35015.300u 0 35015.400u 0 35015.500u 0 35015.600u 0 35015.700u 0 35015.950u 0
+ 35016.200u 0 35016.450u 0 35016.700u 0 35016.950u 0 35017.200u 0 35017.450u 0 35017.700u 0 35017.950u 0 35018.200u 0 35018.450u 0
+ 35018.700u 0 35018.950u 0 35019.200u 0 35019.450u 0 35019.700u 0 35019.950u 0 40014.000u 0 40014.005u 1 40014.020u 1 40014.025u 0
+ 40014.200u 0 40014.300u 0 40014.400u 0 40014.500u 0 40014.600u 0 40014.700u 0 40014.800u 0 40014.900u 0 40015.000u 0 40015.100u 0
+ 40015.200u 0 40015.300u 0 40015.400u 0 40015.500u 0 40015.600u 0 40015.700u 0 40015.950u 0 40016.200u 0 40016.450u 0 40016.700u 0
+ 40016.950u 0 40017.200u 0 40017.450u 0 40017.700u 0 40017.950u 0 40018.200u 0 40018.450u 0 40018.700u 0 40018.950u 0 40019.200u 0
+ 40019.450u 0 40019.700u 0 40019.950u 0 45014.000u 0 45014.005u 1 45014.020u 1 45014.025u 0 45014.200u 0 45014.300u 0 45014.400u 0
+ 45014.500u 0 45014.600u 0 45014.700u 0 45014.800u 0 45014.900u 0 45015.000u 0 45015.100u 0 45015.200u 0 45015.300u 0 45015.400u 0
+ 45015.500u 0 45015.600u 0 45015.700u 0 45015.950u 0 45016.200u 0 45016.450u 0 45016.700u 0 45016.950u 0 45017.200u 0 45017.450u 0
+ 45017.700u 0 45017.950u 0 45018.200u 0 45018.450u 0 45018.700u 0 45018.950u 0 45019.200u 0 45019.450u 0 45019.700u 0 45019.950u 0
+ 50014.000u 0 50014.005u 1 50014.020u 1 50014.025u 0 50014.200u 0 50014.300u 0 50014.400u 0 50014.500u 0 50014.600u 0 50014.700u 0
+ 50014.800u 0 50014.900u 0 50015.000u 0 50015.100u 0 50015.200u 0 50015.300u 0 50015.400u 0 50015.500u 0 50015.600u 0 50015.700u 0
+ 50015.950u 0 50016.200u 0 50016.450u 0 50016.700u 0 50016.950u 0 50017.200u 0 50017.450u 0 50017.700u 0 50017.950u 0 50018.200u 0
+ 50018.450u 0 50018.700u 0 50018.950u 0 50019.200u 0 50019.450u 0 50019.700u 0 50019.950u 0 55014.000u 0 55014.005u 1 55014.020u 1
+ 55014.025u 0 55014.200u 0 55014.300u 0 55014.400u 0 55014.500u 0 55014.600u 0 55014.700u 0 55014.800u 0 55014.900u 0 55015.000u 0
+ 55015.100u 0 55015.200u 0 55015.300u 0 55015.400u 0 55015.500u 0 55015.600u 0 55015.700u 0 55015.950u 0 55016.200u 0 55016.450u 0
+ 55016.700u 0 55016.950u 0 55017.200u 0 55017.450u 0 55017.700u 0 55017.950u 0 55018.200u 0 55018.450u 0 55018.700u 0 55018.950u 0
+ 55019.200u 0 55019.450u 0 55019.700u 0 55019.950u 0 60014.000u 0 60014.005u 1 60014.020u 1 60014.025u 0 60014.200u 0 60014.300u 0
+ 60014.400u 0 60014.500u 0 60014.600u 0 60014.700u 0 60014.800u 0 60014.900u 0 60015.000u 0 60015.100u 0 60015.200u 0 60015.300u 0
+ 60015.400u 0 60015.500u 0 60015.600u 0 60015.700u 0 60015.950u 0 60016.200u 0 60016.450u 0 60016.700u 0 60016.950u 0 60017.200u 0
+ 60017.450u 0 60017.700u 0 60017.950u 0 60018.200u 0 60018.450u 0 60018.700u 0 60018.950u 0 60019.200u 0 60019.450u 0 60019.700u 0
+ 60019.950u 0 65014.000u 0 65014.005u 1 65014.020u 1 65014.025u 0 65014.200u 0 65014.300u 0 65014.400u 0 65014.500u 0 65014.600u 0
+ 65014.700u 0 65014.800u 0 65014.900u 0 65015.000u 0 65015.100u 0 65015.200u 0 65015.300u 0 65015.400u 0 65015.500u 0 65015.600u 0
+ 65015.700u 0 65015.950u 0 65016.200u 0 65016.450u 0 65016.700u 0 65016.950u 0 65017.200u 0 65017.450u 0 65017.700u 0 65017.950u 0
+ 65018.200u 0 65018.450u 0 65018.700u 0 65018.950u 0 65019.200u 0 65019.450u 0 65019.700u 0 65019.950u 0)
