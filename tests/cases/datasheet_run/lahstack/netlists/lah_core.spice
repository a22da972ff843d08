* lah_core, extracted by the project
