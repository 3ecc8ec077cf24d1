pub struct Again;
