* Trim lines that reach m beside g, added to the stand-in block
* On the extracted block each trim line couples about 1 fF into the input
* cascode's source PI, whose current flows on into m, beside the coupling
* into g through its pass. A sweep that drives g from a trim pin then fails
* the check of T at the lowest frequency.
gtg0 VSS g TRIM0 VSS 1u
gtg1 VSS g TRIM1 VSS 1u
gtg2 VSS g TRIM2 VSS 1u
gtg3 VSS g TRIM3 VSS 1u
gtg4 VSS g TRIM4 VSS 1u
gtm0 VSS m TRIM0 VSS 1u
gtm1 VSS m TRIM1 VSS 1u
gtm2 VSS m TRIM2 VSS 1u
gtm3 VSS m TRIM3 VSS 1u
gtm4 VSS m TRIM4 VSS 1u
