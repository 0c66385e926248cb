* Lesvane top level: the analog chain, and the macro with its synthesised qualifier

.subckt lesvane_analog VDD VSS RFP RFN VG EN OTA_RST OTA_FAST COMP BIAS_OK
XBIAS VDD VSS EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XDET VDD VSS RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector
XOTA VDD VSS VS_SIG VS_REF VREF OTA_RST OTA_FAST VBP VBN VBN_DET EN OUT lesvane_ota
XCMP VDD VSS VREF OUT VBP VBN COMP lesvane_comparator
.ends

.subckt lesvane VDD VSS RFP RFN VG EN CLK WAKE
XANALOG VDD VSS RFP RFN VG EN OTA_RST OTA_FAST COMP BIAS_OK lesvane_analog
XQUAL VDD VSS CLK EN BIAS_OK COMP OTA_RST OTA_FAST WAKE lesvane_qualifier
.ends
