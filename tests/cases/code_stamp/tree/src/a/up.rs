pub struct Up;
