# A devices table whose roles must name exactly the schematic's devices

{{ devices nti
XMN pull-down (wide)
XMP weak pull-up (long L)
}}
