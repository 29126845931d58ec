* The cells of bench model
* dw_detector, extracted by Magic
* dw_feedback, extracted by Magic
* dw_ota, extracted by Magic
