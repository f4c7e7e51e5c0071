from .. import noise
from . import common


def reference_noise(setting):
    code = common.choose_trim(setting)
    return {"trim_code": code, **noise.reference_noise(setting, code)}


if __name__ == "__main__":
    common.main(reference_noise)
