pub const NAME: &str = "grouped";
