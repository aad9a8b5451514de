* ==============================================================================
* fault_fixture.sp   fixture with a fixed element resistance
* ==============================================================================

* reference
vref   vrefx_source 0 1.25
rref   vrefx_source vrefx 10

* element as element_ohm without temperature coefficient, and RSET
rtd    rtdp rtd_low {element_ohm}
vsense rtd_low rtdn dc 0 ac 0
rset   rtdn 0 1.25k

* control pins through 1 kohm
rrange range_source range 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* circuit and output load
xdut   vdd 0 vrefx rtdp rtdn range trim3 trim2 trim1 trim0 vo paula
cload  vo 0 10p
rload  vo 0 100k
