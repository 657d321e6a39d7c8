class SchematicError(ValueError):
    pass


def _um(value):
    return f"{round(value, 6):g}u"


class Netlist:
    def __init__(self, template, drive=1):
        self.template = template
        self.drive = drive
        self.lines = []

    def device(self, role):
        if role not in self.template.devices:
            raise SchematicError(f"the template has no [devices.{role}]")
        return self.template.device(role, self.drive)

    def mos(self, name, role, drain, gate, source, body):
        device = self.device(role)
        if device.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise SchematicError(f"devices.{role} is {device.model!r}, not a MOS device")
        self.lines.append(f"XM{name} {drain} {gate} {source} {body} {device.model} "
                          f"w={_um(device.w)} l={_um(device.l)} ng={device.ng} m=1")

    def resistor(self, name, role, plus, minus, body):
        device = self.device(role)
        if device.model not in ("rppd", "rhigh"):
            raise SchematicError(f"devices.{role} is {device.model!r}, not a poly resistor")
        self.lines.append(f"XR{name} {plus} {minus} {body} {device.model} "
                          f"w={_um(device.w)} l={_um(device.l)} m=1 b=0")
